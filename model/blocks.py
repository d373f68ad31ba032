"""Blocks of the noa-lift model"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize_scalar

STAGES = 3

# span of the divider's lag fit, decades of seconds, and its window
LAG_LOW, LAG_HIGH = -9.0, -4.0
FIT_UNTIL = 3e-6


class ModelError(ValueError):
    """A block result can't give the parameter asked for."""


@dataclass(frozen=True)
class HalfPump:
    """Cross-connected doublers seen from VOUT as a Thevenin source.

    Each stage adds the plate swing times its top-plate gain, the share of the
    swing that reaches the stage node past its parasitic capacitance. The
    plate swing is VDD less what the driver loses into the bottom plate.
    """

    stage_gain: float        # top-plate gain of one stage
    swing_ratio: float       # plate swing over VDD
    resistance: float        # ohm, with every edge enabled
    edge_supply: float       # C drawn from VDD by the drivers and bottom plates per edge
    supply_per_charge: float # charge drawn from VDD per charge delivered, ideally stages + 1
    stages: int = STAGES     # three in the 5.0 V range, two in the 3.3 V range

    def open_circuit(self, vdd):
        """Open-circuit voltage, VDD plus what the stages add."""
        return vdd + self.stages * self.stage_gain * self.swing_ratio * vdd

    def packet(self, vdd, vout, interval):
        """Charge that one edge delivers into VOUT."""
        return max(0.0, (self.open_circuit(vdd) - vout) / self.resistance * interval)

    def supply_charge(self, packet):
        """Charge that one enabled edge draws from VDD."""
        return self.edge_supply + self.supply_per_charge * packet

    @classmethod
    def from_open_loop(cls, vdd, swing, vout_low, iout_low, vout_high, iout_high,
                       idd_low, idd_high, edge_interval, stages=STAGES):
        """Fit from one half-pump held at two output voltages with every edge enabled."""
        if not vout_high > vout_low:
            raise ModelError("the two open-loop runs need two different output voltages")
        if not iout_low > iout_high > 0:
            raise ModelError(f"open-loop currents {iout_low:g} and {iout_high:g} A do not fall "
                             "with the output voltage")
        if not idd_low > idd_high > 0:
            raise ModelError(f"open-loop supply currents {idd_low:g} and {idd_high:g} A do not "
                             "fall with the output current")
        if not 0 < swing < 1.5 * vdd:
            raise ModelError(f"plate swing {swing:g} V is not a swing from a {vdd:g} V driver")
        resistance = (vout_high - vout_low) / (iout_low - iout_high)
        open_circuit = vout_low + iout_low * resistance
        supply_per_charge = (idd_low - idd_high) / (iout_low - iout_high)
        edge_supply = (idd_low - supply_per_charge * iout_low) * edge_interval
        return cls(stage_gain=(open_circuit - vdd) / (stages * swing),
                   swing_ratio=swing / vdd,
                   resistance=resistance,
                   edge_supply=edge_supply,
                   supply_per_charge=supply_per_charge,
                   stages=stages)


@dataclass(frozen=True)
class Comparator:
    """Comparator with an offset, a hysteresis and a delay that falls with overdrive.

    It decides once the overdrive past a trip point, integrated over time,
    reaches a fixed charge, and its output follows a fixed time later. A
    step of overdrive V then takes delay_fixed + delay_charge / V.
    """

    offset: float            # V at FB, the middle of the two trip points less VREF
    hysteresis: float        # V at FB, upper trip point less lower
    delay_fixed: float       # s
    delay_charge: float      # V s
    supply_coefficient: float  # trip shift per volt of VDD
    vdd: float               # supply at which the trip points hold

    def trip_points(self, vref, vdd):
        """Lower and upper trip points at FB."""
        centre = vref + self.offset + self.supply_coefficient * (vdd - self.vdd)
        return centre - self.hysteresis / 2, centre + self.hysteresis / 2

    def step_delay(self, overdrive):
        """Delay for a step of overdrive past a trip point."""
        return self.delay_fixed + self.delay_charge / overdrive

    @classmethod
    def from_runs(cls, vdd, trip_up, trip_down, supply_shift, supply_step,
                  small, delay_small, large, delay_large):
        """Fit from trip points at two supplies and step delays at two overdrives."""
        if not trip_up > trip_down:
            raise ModelError(f"trip points {trip_up:g} and {trip_down:g} V show no hysteresis")
        if not (large > small > 0 and delay_small > delay_large > 0):
            raise ModelError("the step delays must fall as the overdrive grows")
        if supply_step == 0:
            raise ModelError("the supply step of the comparator runs is zero")
        delay_charge = (delay_small - delay_large) / (1 / small - 1 / large)
        return cls(offset=(trip_up + trip_down) / 2,
                   hysteresis=trip_up - trip_down,
                   delay_fixed=delay_large - delay_charge / large,
                   delay_charge=delay_charge,
                   supply_coefficient=supply_shift / supply_step,
                   vdd=vdd)


@dataclass(frozen=True)
class Divider:
    """Resistor divider with speed-up capacitors, a ratio with a lag.

    FB follows VOUT at once by the capacitors' ratio, and the rest of the
    way to the resistors' ratio through a first-order lag.
    """

    ratio: float             # FB over VOUT, static
    ratio_fast: float        # FB over VOUT for a fast step
    lag: float               # s, time constant of the slow part
    resistance: float        # ohm, static load on VOUT
    capacitance: float       # F, load on VOUT

    def feedback(self, vout, slow):
        """FB from VOUT and the lagging copy of VOUT."""
        return self.ratio_fast * vout + (self.ratio - self.ratio_fast) * slow

    def lag_step(self, slow, vout, step):
        """Lagging copy of VOUT one time step later."""
        return vout + (slow - vout) * math.exp(-step / self.lag)

    def response(self, time, vout):
        """FB for a VOUT waveform sampled at the given times, from rest at its first value."""
        slow = np.empty_like(vout)
        slow[0] = vout[0]
        for index in range(1, len(time)):
            slow[index] = self.lag_step(slow[index - 1], vout[index], time[index] - time[index - 1])
        return self.feedback(vout, slow)

    @classmethod
    def from_runs(cls, ratio, ratio_fast, resistance, capacitance, time, vout, fb,
                  fit_until=FIT_UNTIL):
        """Fit the lag to the FB waveform of a VOUT ramp, by least squares."""
        if not (0 < ratio < 1 and 0 < ratio_fast < 1):
            raise ModelError(f"divider ratios {ratio:g} and {ratio_fast:g} are not ratios")
        if resistance <= 0 or capacitance <= 0:
            raise ModelError("the divider's resistance and capacitance must be positive")
        inside = time <= fit_until
        if inside.sum() < 20 or vout[inside].max() < 1.0:
            raise ModelError("the divider's waveform holds no ramp to fit")
        time, vout, fb = time[inside], vout[inside], fb[inside]

        def error(log_lag):
            divider = cls(ratio, ratio_fast, 10 ** log_lag, resistance, capacitance)
            return float(np.sum((divider.response(time, vout) - fb) ** 2))

        best = minimize_scalar(error, bounds=(LAG_LOW, LAG_HIGH), method="bounded",
                               options={"xatol": 1e-3})
        if not best.success:
            raise ModelError(f"the divider's lag did not converge: {best.message}")
        return cls(ratio=ratio, ratio_fast=ratio_fast, lag=float(10 ** best.x),
                   resistance=resistance, capacitance=capacitance)
