"""Tests of the phase edge measurement."""

import numpy as np
import pytest

from noa_lift import measure

VDD = 1.8
PERIOD = 20e-9
STEP = 10e-12
EDGE = 50e-12


def level(time, events, start=0):
    """Logic waveform with 50 ps ramps, from (time, level) events."""
    value = np.full_like(time, float(start) * VDD)
    for moment, high in sorted(events):
        ramp = np.clip((time - moment) / EDGE, 0, 1)
        target = float(high) * VDD
        value = np.where(time >= moment, value + (target - value) * ramp, value)
    return value


class Pattern:
    """CLK, RUN, PUMP and BOOST with phases toggled as an ideal clock generator would."""

    def __init__(self, stop=400e-9, run_rise=40.5e-9, run_fall=None, delay=0.4e-9):
        self.time = np.arange(0, stop, STEP)
        self.clk_edges = np.arange(PERIOD / 2, stop, PERIOD / 2)
        self.run = [(run_rise, 1)] + ([(run_fall, 0)] if run_fall else [])
        self.pump = [(0, 1)]
        self.boost = [(0, 0)]
        self.delay = delay
        self.extra = {"p0": [], "p1": [], "drop_p0": [], "p0t": [], "drop_p0t": []}
        self.low = None

    def high(self, events, moment):
        state = 0
        for when, value in sorted(events):
            if when <= moment:
                state = value
        return state

    def signals(self):
        clk = level(self.time, [(edge, index % 2 == 0) for index, edge in enumerate(self.clk_edges)])
        toggles = {"p0": [], "p1": []}
        for edge in self.clk_edges:
            if not self.high(self.run, edge) and not self.high(self.run, edge - 1e-9):
                continue
            if self.high(self.run, edge) and self.high(self.pump, edge):
                if not any(abs(edge - dropped) < 1e-12 for dropped in self.extra["drop_p0"]):
                    toggles["p0"].append(edge + self.delay)
                if self.high(self.boost, edge):
                    toggles["p1"].append(edge + self.delay)
        phases = {}
        for phase in ("p0", "p1"):
            moments = sorted(toggles[phase] + self.extra[phase])
            phases[phase] = level(self.time, [(moment, index % 2 == 0) for index, moment in enumerate(moments)])

        # top-stage phases follow P0 and P1 while LOW is low
        if self.low is not None:
            for phase in ("p0", "p1"):
                followed = [moment for moment in toggles[phase]
                            if not self.high(self.low, moment - self.delay)
                            and not any(abs(moment - self.delay - dropped) < 1e-12
                                        for dropped in self.extra.get("drop_" + phase + "t", []))]
                moments = sorted(followed + self.extra.get(phase + "t", []))
                phases[phase + "t"] = level(self.time, [(moment, index % 2 == 0) for index, moment in enumerate(moments)])
            phases["low"] = level(self.time, self.low)
        return {"clk": clk, "run": level(self.time, self.run), "pump": level(self.time, self.pump),
                "boost": level(self.time, self.boost), **phases}

    def measure(self):
        return measure.phase_edges(self.time, self.signals(), VDD / 2)


def test_known_pattern_has_no_stray_or_missing_edge():
    pattern = Pattern()
    pattern.boost = [(0, 0), (120.2e-9, 1)]
    found = pattern.measure()
    assert found["stray"] == 0 and found["missing"] == 0
    assert found["late"] == pytest.approx(0.4e-9, abs=5e-12)
    assert found["pulse"] == pytest.approx(10e-9, abs=5e-12)

    # RUN rises at 40.5 ns, so counting opens at the CLK edge at 70 ns
    assert found["counted"] == len([edge for edge in pattern.clk_edges if 60.5e-9 <= edge < 400e-9]) - 1


def test_late_delay_is_measured_not_guessed():
    fast, slow = Pattern(delay=0.4e-9), Pattern(delay=0.8e-9)
    assert fast.measure()["late"] == pytest.approx(0.4e-9, abs=5e-12)
    assert slow.measure()["late"] == pytest.approx(0.8e-9, abs=5e-12)


def test_stray_edge_planted_in_a_file_is_counted(tmp_path):
    pattern = Pattern()
    pattern.pump = [(0, 1), (195.1e-9, 0), (255.1e-9, 1)]

    # P1 rises while BOOST is low, as in the step where PUMP fell
    pattern.extra["p1"] = [236.4e-9]
    signals = pattern.signals()
    path = tmp_path / "phases.txt"
    columns = ["v(clk)", "v(run)", "v(xdut.pump)", "v(xdut.boost)", "v(xdut.p0)", "v(xdut.p1)"]
    names = ["clk", "run", "pump", "boost", "p0", "p1"]
    table = np.column_stack([pattern.time] + [signals[name] for name in names])
    np.savetxt(path, table, header=" ".join(["time"] + columns), comments=" ")
    time, read = measure.read_phases(path)
    assert set(read) == set(names)
    found = measure.phase_edges(time, read, VDD / 2)
    assert found["stray"] == 1 and found["missing"] == 0


def test_stray_p0_edge_with_pump_low():
    pattern = Pattern()
    pattern.pump = [(0, 1), (195.1e-9, 0), (255.1e-9, 1)]
    pattern.extra["p0"] = [222.0e-9]
    assert pattern.measure()["stray"] == 1


def test_second_edge_in_one_half_period_is_stray():
    pattern = Pattern()
    pattern.extra["p0"] = [153.0e-9, 154.0e-9]
    found = pattern.measure()
    assert found["stray"] == 2
    assert found["pulse"] == pytest.approx(1e-9, abs=5e-12)


def test_legitimate_late_edge_is_not_stray():
    # PUMP rises 80 ps before a CLK edge and the toggle resolves 2.26 ns late
    pattern = Pattern()
    pattern.pump = [(0, 1), (195.1e-9, 0), (249.92e-9, 1)]
    pattern.extra["drop_p0"] = [250e-9]
    pattern.extra["p0"] = [252.26e-9]
    found = pattern.measure()
    assert found["stray"] == 0 and found["missing"] == 0
    assert found["late"] == pytest.approx(2.26e-9, abs=5e-12)


def test_latest_edge_is_found_first_or_last():
    early = Pattern()
    early.extra["drop_p0"] = [100e-9]
    early.extra["p0"] = [101.5e-9]
    late = Pattern(stop=400e-9)
    late.extra["drop_p0"] = [380e-9]
    late.extra["p0"] = [381.5e-9]
    assert early.measure()["late"] == pytest.approx(1.5e-9, abs=5e-12)
    assert late.measure()["late"] == pytest.approx(1.5e-9, abs=5e-12)
    assert early.measure()["missing"] == late.measure()["missing"] == 0


def test_shortest_pulse_in_either_order():
    first = Pattern()
    first.extra["p1"] = [100.9e-9, 102.9e-9]
    second = Pattern()
    second.extra["p1"] = [300.9e-9, 302.9e-9]
    assert first.measure()["pulse"] == pytest.approx(2e-9, abs=5e-12)
    assert second.measure()["pulse"] == pytest.approx(2e-9, abs=5e-12)


def test_missing_edge_is_counted():
    pattern = Pattern()
    pattern.extra["drop_p0"] = [150e-9]
    found = pattern.measure()
    assert found["missing"] == 1 and found["stray"] == 0


def test_edges_of_run_rise_and_fall_are_not_counted():
    # RUN falls while CLK is high, so the gated clock falls and P0 toggles
    pattern = Pattern(run_fall=305.3e-9)
    pattern.extra["p0"] = [305.6e-9]
    found = pattern.measure()
    assert found["stray"] == 0 and found["missing"] == 0


def test_top_phases_follow_and_hold_without_stray_edges():
    # LOW rises while RUN is low, so the top-stage phases stop with the run
    pattern = Pattern(run_fall=200.5e-9)
    pattern.boost = [(0, 0), (120.2e-9, 1)]
    pattern.low = [(0, 0), (210e-9, 1)]
    found = pattern.measure()
    assert found["stray"] == 0 and found["missing"] == 0


def test_top_phase_edge_while_low_is_high_is_stray():
    pattern = Pattern()
    pattern.low = [(0, 1)]
    quiet = pattern.measure()
    assert quiet["stray"] == 0 and quiet["missing"] == 0
    pattern.extra["p0t"] = [150.4e-9]
    assert pattern.measure()["stray"] == 1


def test_missing_top_phase_edge_is_counted():
    pattern = Pattern()
    pattern.low = [(0, 0)]
    pattern.extra["drop_p0t"] = [150e-9, 250e-9]
    found = pattern.measure()
    assert found["missing"] == 2 and found["stray"] == 0


def test_garbled_phase_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_phases(tmp_path / "absent.txt")
    wrong_names = tmp_path / "names.txt"
    wrong_names.write_text(" time v(clk) v(run) v(pump) v(boost) v(p0) v(p2)\n0 0 0 0 0 0 0\n1 0 0 0 0 0 0\n2 0 0 0 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_phases(wrong_names)
    short_row = tmp_path / "short.txt"
    short_row.write_text(" time v(clk) v(run) v(pump) v(boost) v(p0) v(p1)\n0 0 0 0 0 0 0\n1 0 0 0 0 0\n2 0 0 0 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_phases(short_row)
    no_low = tmp_path / "no_low.txt"
    no_low.write_text(" time v(clk) v(run) v(pump) v(boost) v(p0) v(p1) v(p0t) v(p1t)\n"
                      + "".join(f"{k} 0 0 0 0 0 0 0 0\n" for k in range(3)))
    with pytest.raises(measure.MeasureError):
        measure.read_phases(no_low)
    text = tmp_path / "text.txt"
    text.write_text(" time v(clk) v(run) v(pump) v(boost) v(p0) v(p1)\n0 0 0 0 0 0 0\n1 0 0 x 0 0 0\n2 0 0 0 0 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_phases(text)


def test_run_never_high_fails():
    pattern = Pattern(run_rise=1.0)
    with pytest.raises(measure.MeasureError):
        pattern.measure()


def test_command_prints_counts(tmp_path, capsys):
    pattern = Pattern()
    pattern.low = [(0, 0)]
    signals = pattern.signals()
    path = tmp_path / "phases.txt"
    names = ["clk", "run", "pump", "boost", "p0", "p1", "p0t", "p1t", "low"]
    np.savetxt(path, np.column_stack([pattern.time] + [signals[name] for name in names]),
               header="time " + " ".join(f"v({name})" for name in names), comments=" ")
    assert measure.main(["phases", str(path), "--vdd", str(VDD), "--prefix", "phase"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert printed["phase_stray"] == "0" and printed["phase_missing"] == "0"
    assert float(printed["phase_late_ns"]) == pytest.approx(0.4, abs=0.01)
    assert measure.main(["phases", str(tmp_path / "none.txt"), "--vdd", "1.8", "--prefix", "phase"]) == 1


def test_high_intervals_open_at_either_end():
    time = np.arange(0, 100e-9, STEP)
    starts_high = level(time, [(30e-9, 0), (60e-9, 1)], start=1)
    intervals = measure.high_intervals(time, starts_high, VDD / 2)
    assert len(intervals) == 2
    assert intervals[0][0] == time[0] and intervals[1][1] == time[-1]
    assert intervals[0][1] == pytest.approx(30.025e-9, abs=5e-12)
    assert intervals[1][0] == pytest.approx(60.025e-9, abs=5e-12)
    assert measure.high_intervals(time, np.zeros_like(time), VDD / 2) == []


def test_command_fails_without_top_stage_phases(tmp_path, capsys):
    pattern = Pattern()
    signals = pattern.signals()
    path = tmp_path / "phases.txt"
    names = ["clk", "run", "pump", "boost", "p0", "p1"]
    np.savetxt(path, np.column_stack([pattern.time] + [signals[name] for name in names]),
               header="time " + " ".join(f"v({name})" for name in names), comments=" ")
    assert measure.main(["phases", str(path), "--vdd", str(VDD), "--prefix", "phase"]) == 1
    assert "top-stage" in capsys.readouterr().out
