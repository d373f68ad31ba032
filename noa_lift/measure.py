"""Waveform measurements for the noa-lift benches."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words[:2]])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number pair: {line[:60]!r}") from None
        if len(words) < 2:
            raise MeasureError(f"{path}:{number}: one column only")
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three samples")
    data = np.array(rows)
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time is not strictly rising, or a value is not finite")
    return time, value


def _window(time, value, start, stop):
    """Samples from start to stop, with both ends interpolated in."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the run, {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, value)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([edges[0]], value[inside], [edges[1]])))


def fourier_pp(time, value, frequency, start, periods):
    """Peak-to-peak size of the component at frequency, over whole periods from start.

    The waveform is taken as piecewise linear between samples, so uneven
    time steps need no resampling.
    """
    if frequency <= 0 or periods < 1 or periods != int(periods):
        raise MeasureError("the frequency must be positive and the periods a whole number")
    stop = start + periods / frequency
    t, v = _window(time, value, start, stop)
    omega = 2 * math.pi * frequency

    # integrate v(t) exp(-j omega t) exactly for each linear segment
    t0, t1, v0, v1 = t[:-1], t[1:], v[:-1], v[1:]
    slope = (v1 - v0) / (t1 - t0)
    e0, e1 = np.exp(-1j * omega * t0), np.exp(-1j * omega * t1)
    part = (v1 * e1 - v0 * e0) / (-1j * omega) - slope * (e1 - e0) / (-1j * omega) ** 2
    amplitude = 2 * abs(part.sum()) / (stop - start)
    return 2 * amplitude


def settling_time(time, value, start, final, band):
    """Time from start until value stays within band x |final| of final."""
    if band <= 0:
        raise MeasureError("the band must be positive")
    after = time >= start
    t, v = time[after], value[after]
    if len(t) < 2:
        raise MeasureError("no samples after the start")
    outside = np.abs(v - final) > band * abs(final)
    if outside[-1]:
        raise MeasureError(f"the waveform ends outside {band:.1%} of {final:g}, so it never settled")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]

    # interpolate the crossing back into the band
    limit = final + math.copysign(band * abs(final), v[last] - final)
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    crossing = t0 + (limit - v0) * (t1 - t0) / (v1 - v0)
    return crossing - start


def window_mean(time, value, start, stop):
    """Time average from start to stop."""
    t, v = _window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (stop - start))


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Print a bench figure measured from an ngspice wrdata file.")
    commands = parser.add_subparsers(dest="command", required=True)
    fourier = commands.add_parser("fourier", help="peak-to-peak size of one Fourier component")
    fourier.add_argument("file")
    fourier.add_argument("--frequency", type=float, required=True)
    fourier.add_argument("--start", type=float, required=True)
    fourier.add_argument("--periods", type=int, required=True)
    settle = commands.add_parser("settle", help="settling time into a band around the mean of a final window")
    settle.add_argument("file")
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--final-from", type=float, required=True)
    settle.add_argument("--final-to", type=float, required=True)
    settle.add_argument("--band", type=float, required=True)
    for command in (fourier, settle):
        command.add_argument("--name", required=True)
        command.add_argument("--scale", type=float, default=1.0, help="multiplier into the figure's unit")
    options = parser.parse_args(arguments)

    try:
        time, value = read_wrdata(options.file)
        if options.command == "fourier":
            figure = fourier_pp(time, value, options.frequency, options.start, options.periods)
        else:
            final = window_mean(time, value, options.final_from, options.final_to)
            figure = settling_time(time, value, options.start, final, options.band)
    except MeasureError as error:
        print(f"Error: {options.name}: {error}", file=sys.stderr)
        print(f"error: measure {options.name} failed: {error}")
        return 1
    print(f"{options.name} = {figure * options.scale:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
