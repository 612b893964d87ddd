"""The discharge model: code, gain, offset, INL, noise and conversion time from the block runs at one corner."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import integrate, optimize

from rawcapcount.measure import MeasureError

FULL_SCALE = (11.3e-12, 100e-12)
SEQUENCER_CYCLES = 11  # start to precharge edge 1, precharge 4, gap 1, finish to next edge 1, synchroniser and stop 4


@dataclass
class Blocks:
    rails: np.ndarray  # held rails, V
    periods: np.ndarray  # ring period at each held rail, s
    cp: np.ndarray  # ring charge per cycle over the rail, F
    t_r: float  # reference delay, s
    electrodes: np.ndarray  # F
    v_high: np.ndarray  # rail at ring enable after precharge, V
    c_rail: float = 0.0  # VRING's own capacitance, F
    decision: float = 0.0  # a window longer than t_R by less than this finishes one edge late, s
    late_margin: float = 0.0  # a window shorter than t_R by less than this still expires, one edge late, s
    sigma_period: float = 0.0  # rms jitter of one ring period near the stop voltage, s
    sigma_t_r: float = 0.0  # rms jitter of t_R, s

    def __post_init__(self):
        order = np.argsort(self.rails)
        self.rails, self.periods, self.cp = (np.asarray(values, float)[order] for values in (self.rails, self.periods, self.cp))
        if self.rails.size < 2 or np.any(np.diff(self.rails) <= 0):
            raise MeasureError("the model needs two distinct held rails at least")
        if np.any(np.diff(self.periods) >= 0):
            raise MeasureError("the held-rail period must fall as the rail rises")
        if np.any(self.cp <= 0) or self.t_r <= 0:
            raise MeasureError("C_p and t_R must be positive")


# RING

def period(blocks, rail):
    """Held-rail period, interpolated in its logarithm, which is near linear in the rail."""
    if not blocks.rails[0] <= rail <= blocks.rails[-1]:
        raise MeasureError(f"a rail of {rail:.4g} V lies outside the held rails {blocks.rails[0]:g} to {blocks.rails[-1]:g} V")
    return float(np.exp(np.interp(rail, blocks.rails, np.log(blocks.periods))))


def c_p(blocks, rail):
    return float(np.interp(rail, blocks.rails, blocks.cp))


def k(blocks, rail, c_sense):
    """Share of the rail's charge that one ring cycle takes: C_p / (C_sense + C_rail + C_p)."""
    switched = c_p(blocks, rail)
    return switched / (c_sense + blocks.c_rail + switched)


def v_high(blocks, c_sense):
    return float(np.interp(c_sense, blocks.electrodes, blocks.v_high))


def stop_voltage(blocks):
    """V_stop, where the held-rail period equals t_R."""
    log_t_r = math.log(blocks.t_r)
    log_periods = np.log(blocks.periods)
    if not log_periods[-1] <= log_t_r <= log_periods[0]:
        raise MeasureError(f"t_R of {blocks.t_r * 1e9:.4g} ns lies outside the held-rail periods")
    return optimize.brentq(lambda rail: math.log(period(blocks, rail)) - log_t_r, blocks.rails[0], blocks.rails[-1])


# DISCHARGE

def discharge(blocks, c_sense, cycles):
    """Rail at the start of each ring cycle: V_(i+1) = V_i (1 - k(V_i)), from V_high(C)."""
    rails = [v_high(blocks, c_sense)]
    for _ in range(cycles):
        rails.append(rails[-1] * (1 - k(blocks, rails[-1], c_sense)))
    return np.array(rails)


def cycles(blocks, c_sense):
    """Ring cycles from V_high(C) to V_stop, the discharge taken as continuous: n = integral of dV / (V ln(1/(1 - k)))."""
    low, high = stop_voltage(blocks), v_high(blocks, c_sense)
    if high <= low:
        raise MeasureError(f"V_high of {high:.4g} V is not above V_stop of {low:.4g} V")
    # The integrand has a kink at each held rail, where C_p's interpolation turns.
    kinks = [rail for rail in blocks.rails if low < rail < high]
    value, _ = integrate.quad(lambda rail: 1 / (rail * -math.log1p(-k(blocks, rail, c_sense))), low, high,
                              points=kinks or None, limit=200, epsrel=1e-9)
    return value


def conversion(blocks, c_sense):
    """(code, run time in s) of one conversion.

    Ring cycle i runs from CLK_RING rise i to rise i + 1 at the rail V_i; PH is low, and the window
    measured, after every odd rise. The first measured window longer than t_R less the late margin expires.
    It raises FINISH on its closing rise where it is longer than t_R by the decision time, else one rise
    later. The code is the rise that raised FINISH, since the ring stops before another.
    """
    rail = v_high(blocks, c_sense)
    elapsed = period(blocks, min(rail, blocks.rails[-1])) / 2  # enable to the first rise
    rise = 1
    while rise < 1 << 16:
        length = period(blocks, max(rail * (1 - k(blocks, rail, c_sense) / 2), blocks.rails[0]))
        measured = rise % 2 == 1
        if measured and length > blocks.t_r - blocks.late_margin:
            code = rise + 1 if length - blocks.t_r > blocks.decision else rise + 2
            elapsed += length
            if code == rise + 2:
                rail *= 1 - k(blocks, rail, c_sense)
                elapsed += period(blocks, max(rail, blocks.rails[0]))
            return code, elapsed
        elapsed += length
        rail *= 1 - k(blocks, rail, c_sense)
        rise += 1
    raise MeasureError("the conversion saturates the counter")


def finish_rail(blocks, c_sense):
    """Rail at the CLK_RING rise that raises FINISH, from the cycle-by-cycle conversion, V."""
    code, _ = conversion(blocks, c_sense)
    return float(discharge(blocks, c_sense, code - 1)[-1])


def conversion_time(blocks, c_sense, clock):
    """Start to ready at the given clk: the sequencer's cycles at their longest, and the run."""
    return SEQUENCER_CYCLES / clock + conversion(blocks, c_sense)[1]


# FIGURES

def line(blocks):
    """(gain in cycles a farad, offset in cycles) of the endpoint line from 11.3 to 100 pF."""
    low, high = FULL_SCALE
    n_low, n_high = cycles(blocks, low), cycles(blocks, high)
    gain = (n_high - n_low) / (high - low)
    return gain, n_low - gain * low


def inl(blocks, points=60):
    """Largest distance of n(C) from its endpoint line, in % of full scale, and where it lies."""
    gain, offset = line(blocks)
    electrodes = np.linspace(*FULL_SCALE, points)
    error = np.array([cycles(blocks, value) for value in electrodes]) - (offset + gain * electrodes)
    worst = int(np.argmax(np.abs(error)))
    return 100 * abs(error[worst]) / (gain * (FULL_SCALE[1] - FULL_SCALE[0])), float(electrodes[worst])


def quantisation(blocks, c_sense):
    """rms quantisation error in codes.

    Each pair of ring cycles holds one measured window, and the code takes one of two values in it: the
    edge after the window, or the one after that where the window is within the decision time above t_R
    or the late margin below it. Their shares of the input follow that span over the growth of the
    measured period from one window to the next; with unit steps of widths w1 and w2 (w1 + w2 = 2 codes)
    the mean square error is (w1^3 + w2^3) / (12 (w1 + w2)).
    """
    late = min(1.0, (blocks.decision + blocks.late_margin) / window_growth(blocks, c_sense))
    widths = np.array([2 * late, 2 * (1 - late)])
    return math.sqrt(np.sum(widths**3) / (12 * np.sum(widths)))


def window_growth(blocks, c_sense):
    """Growth of the measured period from one window to the next at the stop voltage (two cycles), s."""
    low = stop_voltage(blocks)
    later = low * (1 - k(blocks, low, c_sense)) ** 2
    return period(blocks, max(later, blocks.rails[0])) - blocks.t_r


def noise(blocks, c_sense):
    """rms input-referred noise in F: quantisation and the ring's and the reference's jitter.

    A time error at the decision moves the stop by time / (growth of the period per cycle) cycles.
    """
    per_cycle = window_growth(blocks, c_sense) / 2
    jitter_cycles = math.hypot(blocks.sigma_period, blocks.sigma_t_r) / per_cycle
    step = 0.2e-12
    gain = (cycles(blocks, c_sense + step) - cycles(blocks, c_sense - step)) / (2 * step)
    return math.hypot(quantisation(blocks, c_sense), jitter_cycles) / gain, jitter_cycles / gain
