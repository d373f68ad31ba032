"""Datasheet plots from one sign-off run"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.records import LOADS_UA, SUPPLIES_V, load_macro, with_supply  # noqa: E402
from model.loop import steady  # noqa: E402
from noa_lift.measure import read_wrdata  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
PD_FALL = 0.2e-6


def figure(title, run):
    fig, axis = plt.subplots(figsize=(6.0, 3.4), dpi=100)
    axis.set_title(title, fontsize=10)
    fig.text(0.99, 0.01, run, fontsize=6, ha="right", va="bottom", color="grey")
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"datasheet: wrote {path}", flush=True)


def wake_plot(run_dir, out, run):
    fig, axes = plt.subplots(2, 1, figsize=(6.0, 5.6), dpi=100, sharex=True)
    fig.text(0.99, 0.01, run, fontsize=6, ha="right", va="bottom", color="grey")
    for axis, bench, title in ((axes[0], "wake", "5.0 V range"), (axes[1], "wake_3v3", "3.3 V range")):
        axis.set_title(f"Wake-up from PD release, {title}, extraction of the pump core", fontsize=10)
        axis.grid(True, alpha=0.3)
        ready_axis = axis.twinx()
        for corner in CORNERS:
            folder = run_dir / "spec" / bench / corner
            time, vout = read_wrdata(folder / "vout.txt")
            ready_time, ready = read_wrdata(folder / "ready.txt")
            axis.plot((time - PD_FALL) * 1e6, vout, color=COLOURS[corner], lw=1, label=corner)
            ready_axis.plot((ready_time - PD_FALL) * 1e6, ready, color=COLOURS[corner], lw=0.8,
                            ls="--")
        axis.set_ylabel("VOUT (V)")
        ready_axis.set_ylabel("READY, dashed (V)")
        ready_axis.set_ylim(-0.1, 8)
        axis.legend(loc="lower right", fontsize=8)
    axes[1].set_xlim(-0.2, 9.0)
    axes[1].set_xlabel("time from PD release (us)")
    save(fig, out / "wake.png")


def ripple_plot(run_dir, out, run):
    fig, axis = figure("Steady output at 20 uA, ff_hot, extraction of the pump core", run)
    time, vout = read_wrdata(run_dir / "spec" / "steady" / "ff_hot" / "vout.txt")
    window = (time >= 0.3e-6) & (time <= 1.3e-6)
    axis.plot(time[window] * 1e6, vout[window] * 1e3 - 5000, color=COLOURS["ff_hot"], lw=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT - 5 V (mV)")
    save(fig, out / "ripple_ff_hot.png")


def model_plots(run_dir, out, run):
    # 5.0 V range solid, 3.3 V range dashed
    ranges = {"": "-", "_3v3": "--"}
    macros = {(corner, suffix): load_macro(run_dir / "spec" / "model" / corner / f"parameters{suffix}.json")
              for corner in CORNERS for suffix in ranges}
    fig, axis = figure("Model: mean output against load current, 3.3 V range dashed", run)
    for (corner, suffix), macro in macros.items():
        means = [steady(macro, load_current=load * 1e-6)["vout_mean"] for load in LOADS_UA]
        axis.plot(LOADS_UA, means, "o" + ranges[suffix], color=COLOURS[corner], ms=3, lw=1,
                  label=corner if not suffix else None)
    axis.set_xlabel("load current (uA)")
    axis.set_ylabel("mean VOUT (V)")
    axis.legend(fontsize=8)
    save(fig, out / "model_load.png")

    fig, axis = figure("Model: mean output against supply, 20 uA, 3.3 V range dashed", run)
    for (corner, suffix), macro in macros.items():
        means = [steady(with_supply(macro, vdd))["vout_mean"] for vdd in SUPPLIES_V]
        axis.plot(SUPPLIES_V, means, "o" + ranges[suffix], color=COLOURS[corner], ms=3, lw=1,
                  label=corner if not suffix else None)
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("mean VOUT (V)")
    axis.legend(fontsize=8)
    save(fig, out / "model_supply.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, help="folder of a finished signoff run")
    parser.add_argument("--run", required=True, help="name of that run, printed on each plot")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    try:
        wake_plot(args.run_dir, args.out, args.run)
        ripple_plot(args.run_dir, args.out, args.run)
        model_plots(args.run_dir, args.out, args.run)
    except (OSError, ValueError) as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main()
