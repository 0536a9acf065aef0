# ---------------------------------------------------------------------------
# model.py  behavioural model of the filter loop
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from lpf import noise
from lpf.fit import ModelError, NoiseFit, RangeChange, finite, transconductance

MID_LEVEL                 = 0.55
POINTS_PER_DECADE         = 200
METHOD                    = "Radau"
RTOL                      = 1e-9
ATOL                      = 1e-12


# ---------------------------------------------------------------------------
# Filter model
# ---------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class RangeModel:
    name: str
    curves: tuple
    g_o: tuple
    i_0: tuple
    c_int: float
    ota_noise: NoiseFit
    lag: float = 0.0
    levels: np.ndarray = field(init=False, repr=False)
    transconductances: np.ndarray = field(init=False, repr=False)

    def __post_init__(self):
        curves = tuple(self.curves)
        if not curves:
            raise ModelError(f"range {self.name}: no OTA curve")
        levels = np.array([curve.level for curve in curves])
        if np.any(np.diff(levels) <= 0):
            raise ModelError(f"range {self.name}: levels must rise strictly")
        conductances = tuple(finite("g_o", value) for value in self.g_o)
        intercepts = tuple(finite("i_0", value) for value in self.i_0)
        if not len(conductances) == len(intercepts) == len(curves):
            raise ModelError(f"range {self.name}: {len(curves)} levels, {len(conductances)} g_o "
                             f"and {len(intercepts)} i_0")
        c_int = finite("c_int", self.c_int)
        if not c_int > 0:
            raise ModelError(f"range {self.name}: c_int {c_int:.3g} F must be positive")
        lag = finite("lag", self.lag)
        if lag < 0:
            raise ModelError(f"range {self.name}: lag {lag:.3g} s must not be negative")
        if not isinstance(self.ota_noise, NoiseFit):
            raise ModelError(f"range {self.name}: OTA noise must be a NoiseFit")

        values = {"curves": curves, "g_o": conductances, "i_0": intercepts, "c_int": c_int,
                  "lag": lag, "levels": levels,
                  "transconductances": np.array([transconductance(curve) for curve in curves])}
        for name, value in values.items():
            object.__setattr__(self, name, value)


@dataclass(frozen=True, eq=False)
class FilterModel:
    ranges: dict
    buffer_noise: NoiseFit
    changes: dict = field(default_factory=dict)

    def __post_init__(self):
        if not self.ranges:
            raise ModelError("filter model has no range")
        for name, range_model in self.ranges.items():
            if not isinstance(range_model, RangeModel) or range_model.name != name:
                raise ModelError(f"range {name} must be a RangeModel of that name")
        if not isinstance(self.buffer_noise, NoiseFit):
            raise ModelError("buffer noise must be a NoiseFit")
        for key, change in self.changes.items():
            if not isinstance(change, RangeChange) or key != (change.source, change.target):
                raise ModelError(f"change {key} must be a RangeChange of that pair")
            for name in key:
                if name not in self.ranges:
                    raise ModelError(f"change {key} names no range {name!r}")


def range_of(filter_model, name):
    try:
        return filter_model.ranges[name]
    except KeyError:
        raise ModelError(f"no range {name!r} "
                         f"(ranges are {', '.join(filter_model.ranges)})") from None


# ---------------------------------------------------------------------------
# Loop equation and small-signal figures
# ---------------------------------------------------------------------------

def ota_current(range_model, v_id, v_cm):
    """I_OTA in A, a monotone cubic in v_id between sweep points, linear in v_cm between levels.

    The cubic keeps the slope continuous between the sweep's points, which
    are up to 36 mV apart in the model bench's sinh-spaced sweep.
    """
    levels = range_model.levels
    currents = [curve(v_id) for curve in range_model.curves]
    if levels.size == 1:
        return currents[0]

    # hat weights across levels
    total = 0.0
    for index, current in enumerate(currents):
        weight = np.interp(v_cm, levels, np.eye(levels.size)[index])
        total = total + weight * current
    return total


def _passive_current(range_model, v_int):
    levels = range_model.levels
    return (np.interp(v_int, levels, range_model.i_0)
            - np.interp(v_int, levels, range_model.g_o) * v_int)


def loop_current(range_model, v_in, v_int):
    """Net current in A into VINT, C_INT times dV_INT/dt."""
    return ota_current(range_model, v_in - v_int, v_int) + _passive_current(range_model, v_int)


def gm(range_model, level):
    """Gm in A/V at the origin, interpolated at level (V)."""
    return float(np.interp(level, range_model.levels, range_model.transconductances))


def _loop_terms(range_model, level):
    level = finite("level", level)
    transconductance_at = gm(range_model, level)
    conductance = float(np.interp(level, range_model.levels, range_model.g_o))
    if not transconductance_at + conductance > 0:
        raise ModelError(f"range {range_model.name}: Gm + g_o is not positive at {level:g} V")
    return transconductance_at, conductance


def dc_gain(range_model, level):
    transconductance_at, conductance = _loop_terms(range_model, level)
    return transconductance_at / (transconductance_at + conductance)


def response(range_model, level, frequency):
    """H(j 2 pi f), V_OUT over V_IN, at level (V)."""
    transconductance_at, conductance = _loop_terms(range_model, level)
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return transconductance_at / ((s * range_model.c_int + conductance) * (1 + s * range_model.lag)
                                  + transconductance_at)


def corner_hz(range_model, level):
    """-3 dB corner in Hz of H(jw) against H(0) at level (V)."""
    transconductance_at, conductance = _loop_terms(range_model, level)
    total = transconductance_at + conductance
    if range_model.lag == 0:
        return total / (2 * np.pi * range_model.c_int)

    reference = transconductance_at / total

    def excess(omega):
        return (reference / abs(response(range_model, level, omega / (2 * np.pi)))) ** 2 - 2

    upper = total / range_model.c_int
    for _ in range(200):
        if excess(upper) > 0:
            break
        upper *= 2
    omega = brentq(excess, 0.0, upper, xtol=1e-12 * upper, rtol=1e-14)
    return omega / (2 * np.pi)


def steady_state(range_model, v_in):
    """V_INT in V where the loop current is zero for a steady input v_in (V)."""
    v_in = finite("v_in", v_in)

    def current(v_int):
        return float(loop_current(range_model, v_in, v_int))

    if current(v_in) == 0:
        return v_in

    # bracket grown about v_in
    span = 1e-3
    while span <= 4.0:
        low, high = v_in - span, v_in + span
        if current(low) * current(high) <= 0:
            return float(brentq(current, low, high, xtol=1e-13, rtol=1e-14))
        span *= 2
    raise ModelError(f"range {range_model.name}: no steady state within 4 V of {v_in:g} V")


def offset(range_model, level):
    """Steady V_INT less the input, in V, for an input at level."""
    return steady_state(range_model, level) - level


# ---------------------------------------------------------------------------
# Noise
# ---------------------------------------------------------------------------

def output_noise(filter_model, range_name, frequency, level=MID_LEVEL):
    """(total, ota_part, buffer_part) densities at OUT in V/sqrt(Hz).

    The OTA's input noise reaches OUT through H(s) and the buffer's through
    1 - H(s).
    """
    range_model = range_of(filter_model, range_name)
    frequency = np.asarray(frequency, dtype=float)
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
        raise ModelError("frequency must be finite and positive")

    transfer = response(range_model, level, frequency)
    ota_part = np.abs(transfer) * range_model.ota_noise.density(frequency)
    buffer_part = np.abs(1 - transfer) * filter_model.buffer_noise.density(frequency)
    return np.hypot(ota_part, buffer_part), ota_part, buffer_part


def noise_rms(filter_model, range_name, f_lo, f_hi, level=MID_LEVEL):
    """(total, ota_part, buffer_part) rms at OUT in V over f_lo..f_hi (Hz)."""
    f_lo = finite("f_lo", f_lo)
    f_hi = finite("f_hi", f_hi)
    if not 0 < f_lo < f_hi:
        raise ModelError(f"band {f_lo:g}..{f_hi:g} Hz is empty or not positive")

    count = max(math.ceil(POINTS_PER_DECADE * math.log10(f_hi / f_lo)), 2) + 1
    grid = np.logspace(math.log10(f_lo), math.log10(f_hi), count)
    grid[0], grid[-1] = f_lo, f_hi
    densities = output_noise(filter_model, range_name, grid, level)
    try:
        return tuple(noise.integrated_noise(grid, density, f_lo, f_hi) for density in densities)
    except noise.NoiseError as error:
        raise ModelError(f"range {range_name}: {error}") from None


# ---------------------------------------------------------------------------
# Time domain
# ---------------------------------------------------------------------------

def _no_shift(time):
    return 0.0 * np.asarray(time, dtype=float)


def _segment(range_model, v_in, t_start, t_stop, v_start, current_start, shift=_no_shift):
    """One solve_ivp run in one range. Returns the solution and the end's OTA current.

    The solved state is V_INT less shift(t), the charge of a range change
    over C_INT, so the change's fast current never has to be resolved by
    the solver's steps.
    """
    capacitance = range_model.c_int
    lag = range_model.lag

    if lag > 0:
        def derivative(time, state):
            v_int = state[0] + float(shift(time))
            current = state[1]
            target = ota_current(range_model, float(v_in(time)) - v_int, v_int)
            return [(current + _passive_current(range_model, v_int)) / capacitance,
                    (target - current) / lag]
        start = [v_start, current_start]
        atol = [ATOL, ATOL * float(np.max(range_model.transconductances))]
    else:
        def derivative(time, state):
            v_int = state[0] + float(shift(time))
            return [loop_current(range_model, float(v_in(time)), v_int) / capacitance]
        start = [v_start]
        atol = [ATOL]

    solution = solve_ivp(derivative, (t_start, t_stop), start, method=METHOD, rtol=RTOL,
                         atol=atol, dense_output=True)
    if not solution.success:
        raise ModelError(f"range {range_model.name}: solver stopped at {solution.t[-1]:.6g} s "
                         f"({solution.message})")
    if not np.all(np.isfinite(solution.y)):
        raise ModelError(f"range {range_model.name}: non-finite V_INT, check v_in")

    v_end = float(solution.y[0, -1] + shift(t_stop))
    if lag > 0:
        current_end = float(solution.y[1, -1])
    else:
        current_end = float(ota_current(range_model, float(v_in(t_stop)) - v_end, v_end))
    return solution, current_end


def simulate(filter_model, schedule, v_in, t_stop, t_start=0.0, v_start=None, t_eval=None):
    """V_INT (V) of the loop from t_start to t_stop (s) for an input v_in(t) in V.

    schedule lists (t_switch, range_name) in rising time, and the last entry
    at or before a time gives the range then. A switch between two ranges
    whose change the model holds adds that change's charge to VINT, up to
    the next switch. The run starts at rest from v_start, else from the
    steady state of the first range at v_in(t_start). Returns (time, v_int)
    on t_eval if given, else at the solver's steps.
    """
    t_start = finite("t_start", t_start)
    t_stop = finite("t_stop", t_stop)

    # input checks
    if not t_stop > t_start:
        raise ModelError(f"t_stop {t_stop:g} s must follow t_start {t_start:g} s")
    if not callable(v_in):
        raise ModelError("v_in must be a function of time")
    if not schedule:
        raise ModelError("schedule names no range")
    if any(len(entry) != 2 for entry in schedule):
        raise ModelError("schedule entries must be (t_switch, range_name) pairs")
    switches = [(finite("switch time", time), name) for time, name in schedule]
    for _, name in switches:
        range_of(filter_model, name)
    times = [time for time, _ in switches]
    if np.any(np.diff(times) <= 0):
        raise ModelError("schedule times must rise strictly")
    if times[0] > t_start:
        raise ModelError(f"schedule starts at {times[0]:g} s, after t_start {t_start:g} s")
    if t_eval is not None:
        t_eval = np.asarray(t_eval, dtype=float)
        if t_eval.ndim != 1 or t_eval.size == 0 or not np.all(np.isfinite(t_eval)):
            raise ModelError("t_eval must be a 1-D array of finite times")
        if np.any(np.diff(t_eval) <= 0) or t_eval[0] < t_start or t_eval[-1] > t_stop:
            raise ModelError("t_eval must rise strictly within t_start..t_stop")

    # segments between switches
    first = max(index for index, time in enumerate(times) if time <= t_start)
    segments = [[t_start, switches[first][1]]]
    segments += [[time, name] for time, name in switches[first + 1:] if time < t_stop]
    bounds = [time for time, _ in segments[1:]] + [t_stop]

    # state at rest
    range_model = range_of(filter_model, segments[0][1])
    v_first = finite("v_in at t_start", v_in(t_start))
    v_int = steady_state(range_model, v_first) if v_start is None else finite("v_start", v_start)
    current = -float(_passive_current(range_model, v_int))

    # The OTA current is carried across a switch, so a range with a lag takes
    # over the current of the range before and relaxes from there.
    time_parts, value_parts = [], []
    previous = None
    for index, ((begin, name), end) in enumerate(zip(segments, bounds)):
        range_model = range_of(filter_model, name)
        change = filter_model.changes.get((previous, name)) if index else None
        if change is None:
            shift = _no_shift
        else:
            def shift(time, change=change, begin=begin, capacitance=range_model.c_int):
                return change(np.asarray(time, dtype=float) - begin) / capacitance
        solution, current = _segment(range_model, v_in, begin, end, v_int, current, shift)
        v_int = float(solution.y[0, -1] + shift(end))
        previous = name

        if t_eval is None:
            skip = 1 if index else 0
            time_parts.append(solution.t[skip:])
            value_parts.append(solution.y[0, skip:] + shift(solution.t[skip:]))
        else:
            last = index == len(segments) - 1
            inside = (t_eval >= begin) & ((t_eval <= end) if last else (t_eval < end))
            time_parts.append(t_eval[inside])
            value_parts.append(solution.sol(t_eval[inside])[0] + shift(t_eval[inside]))

    return np.concatenate(time_parts), np.concatenate(value_parts)
