"""Tests of the noa-lift model"""

import numpy as np
import pytest

from model.blocks import Comparator, Divider, HalfPump, ModelError
from model.characterise import FIGURES, fit, parse_figures
from model.loop import LOAD_CAPACITANCE, Macro, simulate, steady

VDD = 1.8


def ideal_pump(open_circuit=7.2, resistance=50e3):
    gain = (open_circuit - VDD) / (3 * VDD)
    return HalfPump(stage_gain=gain, swing_ratio=1.0, resistance=resistance,
                    edge_supply=0.0, supply_per_charge=4.0)


def plain_divider(resistance=5e6):
    return Divider(ratio=0.24, ratio_fast=0.24, lag=1e-9, resistance=resistance,
                   capacitance=1e-15)


def quick_comparator(offset=0.0, hysteresis=1e-4):
    return Comparator(offset=offset, hysteresis=hysteresis, delay_fixed=0.0,
                      delay_charge=1e-18, supply_coefficient=0.0, vdd=VDD)


def test_ideal_pump_into_resistor():
    # A comparator that never trips leaves both half-pumps on after BOOST,
    # so 7.2 V behind 25 kohm into 50 kohm gives 4.8 V.
    print("model test: ideal pump into a resistor")
    comparator = quick_comparator(offset=10.0)
    macro = Macro(ideal_pump(), comparator, plain_divider(resistance=50e3), VDD)
    run = simulate(macro, 10e-6, 0.0, load_current=0.0, step=0.5e-9)
    settled = run.vout[run.time > 8e-6].mean()
    assert settled == pytest.approx(4.8, rel=0.01)


def test_one_half_pump_before_boost():
    # The first eight enabled edges come from half-pump 0 alone.
    print("model test: charge of the first edges")
    macro = Macro(ideal_pump(), quick_comparator(offset=10.0), plain_divider(), VDD)
    run = simulate(macro, 75e-9, 0.0, load_current=0.0, step=0.5e-9)
    capacitance = macro.capacitance
    first = 7.2 / 50e3 * 10e-9 / capacitance
    assert run.vout[1] == pytest.approx(first, rel=0.01)


def test_zero_delay_comparator_regulates_at_trip_point():
    print("model test: comparator with zero delay")
    macro = Macro(ideal_pump(resistance=100e3), quick_comparator(), plain_divider(), VDD)
    result = steady(macro)
    assert result["vout_mean"] == pytest.approx(1.2 / 0.24, abs=5e-3)


def test_offset_moves_output_up():
    print("model test: sign of the comparator offset")
    base = Macro(ideal_pump(resistance=100e3), quick_comparator(), plain_divider(), VDD)
    raised = Macro(ideal_pump(resistance=100e3), quick_comparator(offset=10e-3), plain_divider(),
                   VDD)
    shift = steady(raised)["vout_mean"] - steady(base)["vout_mean"]
    assert shift == pytest.approx(10e-3 / 0.24, rel=0.1)


def test_half_pump_fit():
    print("model test: Thevenin fit of a half-pump")
    pump = HalfPump.from_open_loop(vdd=1.8, swing=1.8, vout_low=4.8, iout_low=48e-6,
                                   vout_high=5.2, iout_high=40e-6, idd_low=4 * 48e-6 + 1e-4,
                                   idd_high=4 * 40e-6 + 1e-4, edge_interval=10e-9)
    assert pump.resistance == pytest.approx(50e3)
    assert pump.open_circuit(1.8) == pytest.approx(7.2)
    assert pump.supply_per_charge == pytest.approx(4.0)
    assert pump.edge_supply == pytest.approx(1e-4 * 10e-9)
    with pytest.raises(ModelError):
        HalfPump.from_open_loop(vdd=1.8, swing=1.8, vout_low=4.8, iout_low=40e-6,
                                vout_high=5.2, iout_high=48e-6, idd_low=3e-4, idd_high=2e-4,
                                edge_interval=10e-9)


def test_comparator_fit():
    print("model test: delay against overdrive")
    comparator = Comparator.from_runs(vdd=1.8, trip_up=1e-3, trip_down=-1e-3, supply_shift=1e-5,
                                      supply_step=0.05, small=2e-3, delay_small=3e-9,
                                      large=10e-3, delay_large=1.4e-9)
    assert comparator.delay_fixed == pytest.approx(1e-9)
    assert comparator.delay_charge == pytest.approx(4e-12)
    assert comparator.hysteresis == pytest.approx(2e-3)
    assert comparator.trip_points(1.2, 1.85)[1] == pytest.approx(1.201 + 1e-5)
    with pytest.raises(ModelError):
        Comparator.from_runs(vdd=1.8, trip_up=-1e-3, trip_down=1e-3, supply_shift=0,
                             supply_step=0.05, small=2e-3, delay_small=3e-9, large=10e-3,
                             delay_large=1.4e-9)


def test_divider_fit_recovers_lag():
    print("model test: divider lag")
    truth = Divider(ratio=0.240, ratio_fast=0.244, lag=0.25e-6, resistance=5e6,
                    capacitance=3e-12)
    time = np.linspace(0, 3e-6, 601)
    vout = np.clip((time - 0.2e-6) * 7e6, 0, 5.0)
    fb = truth.response(time, vout)
    fitted = Divider.from_runs(ratio=0.240, ratio_fast=0.244, resistance=5e6, capacitance=3e-12,
                               time=time, vout=vout, fb=fb)
    assert fitted.lag == pytest.approx(0.25e-6, rel=0.01)
    with pytest.raises(ModelError):
        Divider.from_runs(ratio=0.240, ratio_fast=0.244, resistance=5e6, capacitance=3e-12,
                          time=time, vout=np.zeros_like(time), fb=fb)


def test_divider_lag_direction():
    # Speed-up capacitors with too high a ratio make FB lead VOUT on a ramp.
    print("model test: divider lead and lag")
    time = np.linspace(0, 1e-6, 201)
    vout = time * 5e6
    leading = Divider(0.240, 0.244, 0.25e-6, 5e6, 3e-12).response(time, vout)
    lagging = Divider(0.240, 0.236, 0.25e-6, 5e6, 3e-12).response(time, vout)
    assert leading[-1] > 0.240 * vout[-1] > lagging[-1]


def test_parse_figures():
    print("model test: block results")
    log = "Note: start\nswing = 1.79\niout_low = 4.5e-05\n"
    assert parse_figures(log, ("swing", "iout_low"), "pump") == {"swing": 1.79, "iout_low": 4.5e-5}


@pytest.mark.parametrize("log", [
    "swing = 1.79\n",
    "swing = 1.79\niout_low = abc\n",
    "swing = 1.79\niout_low = nan\n",
    "",
])
def test_missing_or_garbled_result_fails(log):
    print("model test: a missing or garbled block result")
    with pytest.raises(ModelError):
        parse_figures(log, ("swing", "iout_low"), "pump")


def test_missing_block_fails():
    print("model test: a missing block run")
    results = {"pump": {name: 1.0 for name in FIGURES["pump"]},
               "comparator": {name: 1.0 for name in FIGURES["comparator"]}}
    with pytest.raises(ModelError):
        fit(results)
    results["divider"] = {name: 1.0 for name in FIGURES["divider"][:-1]}
    with pytest.raises(ModelError):
        fit(results)
