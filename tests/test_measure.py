"""Tests of the bench measurements."""

import math

import numpy as np
import pytest

from noa_lift import measure


def sine(amplitude_pp, frequency, offset=5.0, steps=4001, stop=5e-6, jitter=False):
    time = np.linspace(0, stop, steps)
    if jitter:
        # uneven steps, as ngspice takes them
        time[1:-1] += (np.random.default_rng(7).random(steps - 2) - 0.5) * 0.4 * stop / steps
    return time, offset + amplitude_pp / 2 * np.sin(2 * math.pi * frequency * time + 0.3)


def test_fourier_known_sine():
    time, value = sine(0.010, 1e6, jitter=True)
    assert measure.fourier_pp(time, value, 1e6, 0.5e-6, 4) == pytest.approx(0.010, rel=1e-3)


def test_fourier_factor_of_two_and_other_frequency():
    time, value = sine(0.020, 1e6)
    assert measure.fourier_pp(time, value, 1e6, 0.5e-6, 4) == pytest.approx(0.020, rel=1e-3)
    time, value = sine(0.020, 3e6)
    assert measure.fourier_pp(time, value, 1e6, 0.5e-6, 4) < 1e-5


def test_fourier_ignores_offset_and_sign():
    time, value = sine(-0.010, 1e6, offset=-3.0)
    assert measure.fourier_pp(time, value, 1e6, 0.5e-6, 4) == pytest.approx(0.010, rel=1e-3)


def test_fourier_window_outside_run_fails():
    time, value = sine(0.010, 1e6)
    with pytest.raises(measure.MeasureError):
        measure.fourier_pp(time, value, 1e6, 2e-6, 4)


def step_response(final, start=1e-6, tau=0.5e-6, stop=12e-6):
    time = np.linspace(0, stop, 12001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_settling_known_exponential():
    time, value = step_response(5.0)
    expected = -0.5e-6 * math.log(0.02)
    assert measure.settling_time(time, value, 1e-6, 5.0, 0.02) == pytest.approx(expected, rel=1e-3)


def test_settling_from_above_and_below():
    time, value = step_response(5.0)
    over = 10.0 - value  # falls from 10 V to 5 V
    over[time < 1e-6] = 10.0
    below = measure.settling_time(time, value, 1e-6, 5.0, 0.02)
    above = measure.settling_time(time, over, 1e-6, 5.0, 0.02)
    assert above == pytest.approx(below, rel=1e-3)


def test_settling_takes_last_excursion():
    time, value = step_response(5.0)
    late = (time > 8e-6) & (time < 8.5e-6)
    value[late] = 5.2
    assert measure.settling_time(time, value, 1e-6, 5.0, 0.02) == pytest.approx(7.5e-6, abs=2e-9)


def test_settling_never_settled_fails():
    time, value = step_response(5.0, tau=20e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 1e-6, 5.0, 0.02)


def test_window_mean():
    time, value = sine(0.2, 1e6)
    assert measure.window_mean(time, value, 1e-6, 3e-6) == pytest.approx(5.0, abs=1e-4)


def test_read_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 2\n2e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0 1\n2e-9 2\n1e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(backwards)


def test_command_prints_figure(tmp_path, capsys):
    time, value = sine(0.010, 1e6)
    data = tmp_path / "vout.txt"
    np.savetxt(data, np.column_stack([time, value]))
    assert measure.main(["fourier", str(data), "--frequency", "1e6", "--start", "0.5e-6", "--periods", "4",
                         "--name", "vout_1mhz_pp", "--scale", "1e3"]) == 0
    name, _, figure = capsys.readouterr().out.strip().partition(" = ")
    assert name == "vout_1mhz_pp" and float(figure) == pytest.approx(10.0, rel=1e-3)


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert measure.main(["fourier", str(tmp_path / "none.txt"), "--frequency", "1e6", "--start", "0",
                         "--periods", "4", "--name", "vout_1mhz_pp"]) == 1
