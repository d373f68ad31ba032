"""Event loop of the regulated pump"""

import math
from dataclasses import dataclass, field

import numpy as np

from .blocks import Comparator, Divider, HalfPump

CLOCK_PERIOD = 20e-9
BOOST_EDGES = 8
LOAD_CAPACITANCE = 50e-12
WIRING_CAPACITANCE = 0.2e-12
LOAD_CURRENT = 20e-6
LOAD_KNEE = 0.3
VREF = 1.2

# sequencer clock cycles from PD release to RUN, and from ABOVE to READY
RUN_CYCLES = 11
READY_CYCLES = 3


@dataclass(frozen=True)
class Macro:
    pump: HalfPump
    comparator: Comparator
    divider: Divider
    vdd: float
    start: float = 5.0       # V, where the steady runs start, near regulation in its range

    @property
    def capacitance(self):
        return LOAD_CAPACITANCE + WIRING_CAPACITANCE + self.divider.capacitance


@dataclass
class Run:
    time: np.ndarray
    vout: np.ndarray
    supply_charge: float
    trips: list = field(default_factory=list)


def load(vout, current):
    """Photodiode load, falling to zero below the knee."""
    return current * min(1.0, max(0.0, vout / LOAD_KNEE))


def simulate(macro, duration, vout_start, *, load_current=LOAD_CURRENT, supply=None,
             pump_start=0.0, step=0.1e-9):
    """VOUT over time, with the pump delivering packets on the enabled clock edges.

    supply is VDD as a function of time, the macro's own VDD if None. The
    clock's edges come every half period from pump_start on. The comparator is
    biased throughout and starts in the state its input asks for.
    """
    pump, comparator, divider = macro.pump, macro.comparator, macro.divider
    capacitance = macro.capacitance
    edge_interval = CLOCK_PERIOD / 2
    count = int(round(duration / step))
    time = np.arange(count) * step
    trace = np.empty(count)

    vout = vout_start
    slow = vout_start
    low, high = comparator.trip_points(VREF, macro.vdd)
    pumping = divider.feedback(vout, slow) < (low + high) / 2
    decided_at = None
    overdrive_area = 0.0
    enabled_edges = 0
    supply_charge = 0.0
    trips = []
    next_edge = pump_start

    for index in range(count):
        now = index * step
        vdd = macro.vdd if supply is None else supply(now)

        # deliver on a clock edge while PUMP is high
        if now >= next_edge:
            next_edge += edge_interval
            if pumping:
                enabled_edges += 1
                packets = 2 if enabled_edges > BOOST_EDGES else 1
                for _ in range(packets):
                    charge = pump.packet(vdd, vout, edge_interval)
                    vout += charge / capacitance
                    supply_charge += pump.supply_charge(charge)
            else:
                enabled_edges = 0

        # drain the load and the divider
        vout -= (load(vout, load_current) + vout / divider.resistance) * step / capacitance
        slow = divider.lag_step(slow, vout, step)
        feedback = divider.feedback(vout, slow)

        # integrate the overdrive past the trip point ahead, then switch
        low, high = comparator.trip_points(VREF, vdd)
        if decided_at is None:
            overdrive = feedback - high if pumping else low - feedback
            if overdrive > 0:
                overdrive_area += overdrive * step
                if overdrive_area >= comparator.delay_charge:
                    decided_at = now + comparator.delay_fixed
            else:
                overdrive_area = 0.0
        elif now >= decided_at:
            pumping = not pumping
            decided_at = None
            overdrive_area = 0.0
            trips.append((now, not pumping))

        trace[index] = vout

    return Run(time=time, vout=trace, supply_charge=supply_charge, trips=trips)


def steady(macro, *, load_current=LOAD_CURRENT, settle=0.3e-6, window=2e-6, step=0.1e-9):
    """Mean, ripple and pump supply current over the window, from VOUT near regulation."""
    run = simulate(macro, settle + window, macro.start, load_current=load_current, step=step)
    inside = run.time >= settle
    vout = run.vout[inside]
    return {
        "vout_mean": float(vout.mean()),
        "ripple_pp": float(vout.max() - vout.min()),
        "vout_start": float(run.vout[inside][0]),
        "pump_idd": run.supply_charge / (settle + window),
    }


def wake(macro, *, duration=9.5e-6, final_from=8.5e-6, band=0.02, step=0.1e-9):
    """Settling and READY times from PD release, and the peak output.

    The sequencer raises RUN eleven clock cycles after PD release, and READY
    three rising edges after the first trip of ABOVE.
    """
    pump_start = (RUN_CYCLES + 0.5) * CLOCK_PERIOD
    run = simulate(macro, duration, 0.0, pump_start=pump_start, step=step)
    final = float(run.vout[run.time >= final_from].mean())
    outside = np.abs(run.vout - final) > band * final
    if outside[-1]:
        raise ValueError("the model's output is not settled at the end of the wake-up run")
    settle = float(run.time[np.nonzero(outside)[0][-1] + 1])
    above = [now for now, rising in run.trips if rising and now >= pump_start]
    if not above:
        raise ValueError("the model's output never reaches the upper trip point")
    ready = (math.floor(above[0] / CLOCK_PERIOD) + READY_CYCLES) * CLOCK_PERIOD
    return {
        "t_settle": settle,
        "t_ready": ready,
        "vout_peak": float(run.vout.max()),
        "vout_final": final,
    }


def supply_coupling(macro, frequency=1e6, amplitude_pp=0.1, *, settle=0.5e-6, periods=4,
                    step=0.1e-9):
    """Peak-to-peak output component at the frequency of a sine on VDD."""
    from noa_lift.measure import fourier_pp

    def supply(now):
        return macro.vdd + amplitude_pp / 2 * math.sin(2 * math.pi * frequency * now)

    duration = settle + periods / frequency
    run = simulate(macro, duration + 2 * step, macro.start, supply=supply, step=step)
    return fourier_pp(run.time, run.vout, frequency, settle, periods)
