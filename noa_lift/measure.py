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


PHASE_SIGNALS = ("clk", "run", "pump", "boost", "p0", "p1")
TOP_SIGNALS = ("p0t", "p1t", "low")


def read_phases(path):
    """Time and the clock generator's logic waveforms from a wrdata file with one time column and a name row.

    The file holds CLK, RUN, PUMP, BOOST, P0 and P1, and may also hold the
    top-stage phases P0T and P1T with LOW, all three or none.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    # name each column by its last hierarchical part, v(xdut.p0) as p0
    names = [word.strip().lower().removeprefix("v(").removesuffix(")").split(".")[-1] for word in lines[0].split()]
    if names[0] != "time" or sorted(names[1:]) not in (sorted(PHASE_SIGNALS), sorted(PHASE_SIGNALS + TOP_SIGNALS)):
        raise MeasureError(f"{path}: the name row {lines[0].strip()!r} is not time and {', '.join(PHASE_SIGNALS)}"
                           f", with or without {', '.join(TOP_SIGNALS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns, not {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line[:60]!r}") from None
    if len(rows) < 3:
        raise MeasureError(f"{path}: fewer than three samples")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: time is not strictly rising, or a value is not finite")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


def crossings(time, value, threshold):
    """Times at which value crosses threshold, and +1 or -1 for the direction of each."""
    high = value > threshold
    where = np.nonzero(high[1:] != high[:-1])[0]
    t0, t1, v0, v1 = time[where], time[where + 1], value[where], value[where + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0), np.where(high[where + 1], 1, -1)


def _highest(time, value, start, stop):
    """Largest value from start to stop, with both ends interpolated in."""
    inside = value[(time > start) & (time < stop)]
    return max(np.max(np.interp([start, stop], time, value)), np.max(inside, initial=-np.inf))


def _lowest(time, value, start, stop):
    return -_highest(time, -value, start, stop)


def high_intervals(time, value, threshold):
    """(start, stop) of each interval in which value is above threshold, open at either end of the run."""
    times, directions = crossings(time, value, threshold)
    starts = list(times[directions > 0])
    stops = list(times[directions < 0])
    if value[0] > threshold:
        starts.insert(0, time[0])
    if value[-1] > threshold:
        stops.append(time[-1])
    return list(zip(starts, stops))


def phase_edges(time, signals, threshold, setup=1e-9, hold=1e-9):
    """Phase edges of the clock generator judged against CLK, RUN, PUMP and BOOST.

    A CLK half-period is counted once RUN has been high for a whole CLK period
    and while RUN stays high to its end. In a counted half-period a phase edge
    is stray when its enable was low from setup before the CLK edge until the
    phase edge (PUMP for P0, PUMP or BOOST for P1), and every edge of a phase
    after its first is stray. An edge is missing where the enable was high from
    setup before the CLK edge to hold after it and the phase did not move.
    Where the top-stage phases are given, P0T and P1T are judged as P0 and P1
    with LOW low as a further enable, so any edge of theirs while LOW is high
    is stray.
    Lateness is the latest phase edge after the CLK edge that opened its
    half-period. Pulses are taken between successive edges of a phase while
    RUN is high.
    """
    clock, directions = crossings(time, signals["clk"], threshold)
    rises = clock[directions > 0]
    if len(rises) < 3:
        raise MeasureError("fewer than three CLK rises")
    period = float(np.median(np.diff(rises)))

    intervals = high_intervals(time, signals["run"], threshold)

    # counted half-periods, each from one CLK edge to the next
    halves = []
    for start, stop in intervals:
        opened = clock[(clock >= start + period) & (clock <= stop)]
        halves += list(zip(opened[:-1], opened[1:]))
    counted = len(halves)

    enables = {"p0": [signals["pump"]], "p1": [signals["pump"], signals["boost"]]}
    if "p0t" in signals:
        high_range = 2 * threshold - signals["low"]
        enables["p0t"] = enables["p0"] + [high_range]
        enables["p1t"] = enables["p1"] + [high_range]
    stray = missing = 0
    late = -np.inf
    pulse = np.inf
    for phase, enable in enables.items():
        edges, _ = crossings(time, signals[phase], threshold)
        for start, stop in intervals:
            running = edges[(edges >= start) & (edges < stop)]
            if len(running) > 1:
                pulse = min(pulse, float(np.min(np.diff(running))))
        for begin, end in halves:
            inside = edges[(edges >= begin) & (edges < end)]
            for index, edge in enumerate(inside):
                off = any(_highest(time, level, begin - setup, edge) <= threshold for level in enable)
                stray += int(index > 0 or off)
                late = max(late, edge - begin)
            if not len(inside) and all(_lowest(time, level, begin - setup, begin + hold) > threshold
                                       for level in enable):
                missing += 1
    if not counted:
        raise MeasureError("no CLK half-period while RUN had been high for a whole period")
    if not np.isfinite(late):
        raise MeasureError("no phase edge in a counted half-period")
    if not np.isfinite(pulse):
        raise MeasureError("no phase made two edges while RUN was high")
    return {"stray": stray, "missing": missing, "late": late, "pulse": pulse, "counted": counted}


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
    phases = commands.add_parser("phases", help="stray, missing and late phase edges and the shortest phase pulse")
    phases.add_argument("file")
    phases.add_argument("--vdd", type=float, required=True, help="supply, whose half is the logic threshold")
    phases.add_argument("--prefix", required=True, help="start of each printed name")
    options = parser.parse_args(arguments)

    if options.command == "phases":
        try:
            time, signals = read_phases(options.file)

            # Every deck of the macro writes the top-stage phases, so a file
            # without them is a deck that misses them, not an older format.
            if "p0t" not in signals:
                raise MeasureError(f"{options.file}: no top-stage phases P0T and P1T, or no LOW")
            found = phase_edges(time, signals, options.vdd / 2)
        except MeasureError as error:
            print(f"Error: {options.prefix}: {error}", file=sys.stderr)
            print(f"error: measure {options.prefix} failed: {error}")
            return 1
        print(f"{options.prefix}_stray = {found['stray']}")
        print(f"{options.prefix}_missing = {found['missing']}")
        print(f"{options.prefix}_late_ns = {found['late'] * 1e9:.6g}")
        print(f"{options.prefix}_pulse_ns = {found['pulse'] * 1e9:.6g}")
        print(f"{options.prefix}_half_periods = {found['counted']}")
        return 0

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
