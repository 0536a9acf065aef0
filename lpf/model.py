# ---------------------------------------------------------------------------
# model.py  behavioural model of the filter loop
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, minimize_scalar, nnls

from lpf import noise, thd, wrdata
from lpf.vectors import checked_pair

MID_LEVEL                 = 0.55
GM_WINDOW                 = 10e-3
MIN_CURVE_POINTS          = 5
MIN_WINDOW_POINTS         = 3
NOMINAL_CORNER_HZ         = {"low": 10.0, "high": 100.0, "slow": 1.0}
LEAD_LIMIT                = 1e-6
EXPONENT_RANGE            = (0.5, 1.5)
FALL_LIMIT                = 0.01
LINE_LIMIT                = 0.1
LINE_FLOOR                = 1e-12
EXPONENT_TOLERANCE        = 1e-9
POINTS_PER_DECADE         = 200
METHOD                    = "Radau"
RTOL                      = 1e-9
ATOL                      = 1e-12
SETTLE_TIME_CONSTANTS     = 20
SETTLE_PERIODS            = 3
THD_PERIODS               = 5
RECORD_POINTS_PER_PERIOD  = 256
SETTLING_POINTS           = 20001
SETTLING_TRIES            = 8
SETTLED_MARGIN            = 0.5
MIN_RECORD_POINTS         = 20
SETTLED_SHARE             = 0.1
TAIL_LIMIT                = 0.05
TAIL_FLOOR                = 1e-17
GLITCH_BEFORE             = 2e-3
GLITCH_WINDOW             = 20e-3
GLITCH_POINTS             = 4001


class ModelError(ValueError):
    pass


def _vectors(first_name, first, second_name, second, minimum):
    return checked_pair(ModelError, first_name, first, second_name, second, minimum)


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value


# ---------------------------------------------------------------------------
# Block characteristics
# ---------------------------------------------------------------------------

@dataclass(frozen=True, eq=False)
class OtaCurve:
    level: float
    vid: np.ndarray
    current: np.ndarray
    shape: PchipInterpolator = field(init=False, repr=False)

    def __post_init__(self):
        object.__setattr__(self, "shape", PchipInterpolator(self.vid, self.current,
                                                            extrapolate=False))

    def __call__(self, v_id):
        """Current in A at v_id (V), held at the sweep's end values outside it."""
        return self.shape(np.clip(v_id, self.vid[0], self.vid[-1]))


def ota_curve(level, vid, current):
    """OTA current (A into VINT) against V_id (V) at one level, zero at V_id = 0."""
    level = _finite("level", level)
    vid, current = _vectors("vid", vid, "current", current, MIN_CURVE_POINTS)

    # input checks
    if np.any(np.diff(vid) <= 0):
        raise ModelError("vid must rise strictly")
    if not vid[0] < 0 < vid[-1]:
        raise ModelError(f"vid {vid[0]:g}..{vid[-1]:g} V has no points on both sides of zero")

    # A step down of more than a hundredth of the span is a false solution of
    # the sweep, not the OTA, so it is refused.
    span = np.max(current) - np.min(current)
    steps = np.diff(current)
    if span > 0 and np.min(steps) < -FALL_LIMIT * span:
        index = int(np.argmin(steps))
        raise ModelError(f"current falls by {-steps[index]:.3g} A at vid {vid[index + 1]:.4g} V "
                         f"(span {span:.3g} A), so the sweep is not an OTA's transfer")

    origin = np.interp(0.0, vid, current)
    return OtaCurve(level, vid.copy(), current - origin)


def transconductance(curve, window=GM_WINDOW):
    """Gm in A/V at the origin, the slope of a line fitted over |vid| <= window."""
    if not (math.isfinite(window) and window > 0):
        raise ModelError(f"window {window} V must be positive")

    # The edge is widened by 1 ppm, because a swept vid is printed rounded
    # and a point meant to lie on the edge can land just outside it.
    inside = np.abs(curve.vid) <= window * (1 + 1e-6)
    count = np.count_nonzero(inside)
    if count < MIN_WINDOW_POINTS:
        raise ModelError(f"{count} points within {window * 1e3:g} mV of vid = 0 at level "
                         f"{curve.level:g} V, at least {MIN_WINDOW_POINTS} are needed")
    slope = np.polyfit(curve.vid[inside], curve.current[inside], 1)[0]
    if not slope > 0:
        raise ModelError(f"OTA slope {slope:.3g} A/V at level {curve.level:g} V is not positive")
    return float(slope)


def current_limits(curve):
    """Large-signal limits (lowest, highest) of the OTA current in A."""
    return float(np.min(curve.current)), float(np.max(curve.current))


def output_conductance(vint, current):
    """(g_o, i_0) of the line current = i_0 - g_o * vint fitted to a VINT sweep."""
    vint, current = _vectors("vint", vint, "current", current, 3)
    if np.any(np.diff(vint) <= 0):
        raise ModelError("vint must rise strictly")

    slope, intercept = np.polyfit(vint, current, 1)
    residual = np.max(np.abs(current - (slope * vint + intercept)))
    scale = max(abs(slope) * (vint[-1] - vint[0]), LINE_FLOOR)
    if residual > LINE_LIMIT * scale:
        raise ModelError(f"VINT sweep leaves the line by {residual:.3g} A, more than "
                         f"{LINE_LIMIT:g} of {scale:.3g} A")
    return float(-slope), float(intercept)


@dataclass(frozen=True)
class NoiseFit:
    white: float
    flicker: float
    exponent: float = 1.0

    def __post_init__(self):
        for name in ("white", "flicker"):
            value = _finite(name, getattr(self, name))
            if value < 0:
                raise ModelError(f"{name} term {value:.3g} is negative")
            object.__setattr__(self, name, value)
        exponent = _finite("exponent", self.exponent)
        if not EXPONENT_RANGE[0] <= exponent <= EXPONENT_RANGE[1]:
            raise ModelError(f"flicker exponent {exponent:g} is outside "
                             f"{EXPONENT_RANGE[0]:g}..{EXPONENT_RANGE[1]:g}")
        object.__setattr__(self, "exponent", exponent)

    def density(self, frequency):
        """Density in V/sqrt(Hz) at frequency (Hz)."""
        frequency = np.asarray(frequency, dtype=float)
        if not np.all(frequency > 0):
            raise ModelError("noise frequency must be positive")
        return np.sqrt(self.white + self.flicker / frequency ** self.exponent)


def _flicker_terms(frequency, power, exponent):
    # Columns are scaled to unit norm before nnls, because 1/density^2 is
    # near 1e15 and the raw system is badly conditioned.
    matrix = np.column_stack((1 / power, 1 / (frequency ** exponent * power)))
    scale = np.linalg.norm(matrix, axis=0)
    terms, residual = nnls(matrix / scale, np.ones(frequency.size))
    return terms / scale, residual


def fit_noise(frequency, density):
    """White (V^2/Hz), flicker (V^2 Hz^(exponent-1)) and exponent of a density in V/sqrt(Hz).

    The fit minimises the relative error of density squared, with both terms
    held non-negative. The flicker exponent is fitted too, because the kit's
    flicker models fall as 1/f^0.84 to 1/f^1 and a slope of exactly 1 misses
    the band between the corners by a quarter.
    """
    frequency, density = _vectors("frequency", frequency, "density", density, 3)

    # input checks
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency must be positive and rise strictly")
    if np.any(density <= 0):
        raise ModelError("density must be positive")

    power = density ** 2
    best = minimize_scalar(lambda exponent: _flicker_terms(frequency, power, exponent)[1],
                           bounds=EXPONENT_RANGE, method="bounded",
                           options={"xatol": EXPONENT_TOLERANCE})
    exponent = float(best.x)
    (white, flicker), _ = _flicker_terms(frequency, power, exponent)
    if white == 0 and flicker == 0:
        raise ModelError("density fits neither a white nor a flicker term")
    return NoiseFit(float(white), float(flicker), exponent)


@dataclass(frozen=True, eq=False)
class RangeChange:
    source: str
    target: str
    level: float
    time: np.ndarray
    charge: np.ndarray

    def __call__(self, time):
        """Charge in C on VINT at time (s) after the edge, the total after the record."""
        return np.interp(time, self.time, self.charge, left=0.0, right=self.charge[-1])

    @property
    def total(self):
        return float(self.charge[-1])


def _window_mean(time, value):
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def pin_edge(time, pin):
    """Time in s of a pin's first crossing of its midpoint, for a record with one edge."""
    time, pin = _vectors("time", time, "pin", pin, 2)
    low, high = float(np.min(pin)), float(np.max(pin))
    if not high - low > 0 or abs(pin[-1] - pin[0]) < 0.5 * (high - low):
        raise ModelError(f"range pin from {pin[0]:.3g} V to {pin[-1]:.3g} V has no edge")
    middle = 0.5 * (low + high)
    above = pin > middle
    index = int(np.flatnonzero(above[1:] != above[:-1])[0])
    return float(time[index] + (middle - pin[index]) / (pin[index + 1] - pin[index])
                 * (time[index + 1] - time[index]))


def range_change(source, target, level, time, current, pin):
    """Charge into VINT held at level (V) across a change of range from source to target.

    time (s), current (A into VINT) and pin (V on the range pin) are one
    record. The edge is the pin's first crossing of its midpoint, and the
    current's mean over the last tenth of the record after it is taken as
    settled. The rest, integrated from the edge, is the change's charge.
    """
    level = _finite("level", level)
    time, current = _vectors("time", time, "current", current, MIN_RECORD_POINTS)
    _, pin = _vectors("time", time, "pin", pin, MIN_RECORD_POINTS)
    if np.any(np.diff(time) <= 0):
        raise ModelError("time must rise strictly")

    edge = pin_edge(time, pin)

    # The share before the last is compared with the last, because a current
    # still drifting at the end of the record leaves charge that it misses.
    share = SETTLED_SHARE * (time[-1] - edge)
    last = time >= time[-1] - share
    before_last = (time >= time[-1] - 2 * share) & ~last
    if np.count_nonzero(last) < 2 or np.count_nonzero(before_last) < 2:
        raise ModelError(f"record ends {time[-1] - edge:.3g} s after the edge, too few points "
                         "to find the settled current")
    settled = _window_mean(time[last], current[last])
    earlier = _window_mean(time[before_last], current[before_last])

    after = time >= edge
    offsets = np.concatenate(([0.0], time[after] - edge))
    excess = np.concatenate(([np.interp(edge, time, current)], current[after])) - settled
    if offsets[1] == 0:
        offsets, excess = offsets[1:], excess[1:]
    pieces = 0.5 * (excess[1:] + excess[:-1]) * np.diff(offsets)
    charge = np.concatenate(([0.0], np.cumsum(pieces)))

    missed = abs(earlier - settled) * (time[-1] - edge)
    if missed > max(TAIL_LIMIT * np.max(np.abs(charge)), TAIL_FLOOR):
        raise ModelError(f"current still drifts by {earlier - settled:.3g} A at the end of the "
                         f"record, about {missed:.3g} C against a charge of "
                         f"{np.max(np.abs(charge)):.3g} C")
    return RangeChange(source, target, level, offsets, charge)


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
        conductances = tuple(_finite("g_o", value) for value in self.g_o)
        intercepts = tuple(_finite("i_0", value) for value in self.i_0)
        if not len(conductances) == len(intercepts) == len(curves):
            raise ModelError(f"range {self.name}: {len(curves)} levels, {len(conductances)} g_o "
                             f"and {len(intercepts)} i_0")
        c_int = _finite("c_int", self.c_int)
        if not c_int > 0:
            raise ModelError(f"range {self.name}: c_int {c_int:.3g} F must be positive")
        lag = _finite("lag", self.lag)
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


def _range(filter_model, name):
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
    level = _finite("level", level)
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
    v_in = _finite("v_in", v_in)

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
    range_model = _range(filter_model, range_name)
    frequency = np.asarray(frequency, dtype=float)
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0)):
        raise ModelError("frequency must be finite and positive")

    transfer = response(range_model, level, frequency)
    ota_part = np.abs(transfer) * range_model.ota_noise.density(frequency)
    buffer_part = np.abs(1 - transfer) * filter_model.buffer_noise.density(frequency)
    return np.hypot(ota_part, buffer_part), ota_part, buffer_part


def noise_rms(filter_model, range_name, f_lo, f_hi, level=MID_LEVEL):
    """(total, ota_part, buffer_part) rms at OUT in V over f_lo..f_hi (Hz)."""
    f_lo = _finite("f_lo", f_lo)
    f_hi = _finite("f_hi", f_hi)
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
    t_start = _finite("t_start", t_start)
    t_stop = _finite("t_stop", t_stop)

    # input checks
    if not t_stop > t_start:
        raise ModelError(f"t_stop {t_stop:g} s must follow t_start {t_start:g} s")
    if not callable(v_in):
        raise ModelError("v_in must be a function of time")
    if not schedule:
        raise ModelError("schedule names no range")
    if any(len(entry) != 2 for entry in schedule):
        raise ModelError("schedule entries must be (t_switch, range_name) pairs")
    switches = [(_finite("switch time", time), name) for time, name in schedule]
    for _, name in switches:
        _range(filter_model, name)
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
    range_model = _range(filter_model, segments[0][1])
    v_first = _finite("v_in at t_start", v_in(t_start))
    v_int = steady_state(range_model, v_first) if v_start is None else _finite("v_start", v_start)
    current = -float(_passive_current(range_model, v_int))

    # The OTA current is carried across a switch, so a range with a lag takes
    # over the current of the range before and relaxes from there.
    time_parts, value_parts = [], []
    previous = None
    for index, ((begin, name), end) in enumerate(zip(segments, bounds)):
        range_model = _range(filter_model, name)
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


def _excursion(time, value, edge, before, window):
    """Larger of the rise and the fall in window (s) after edge, against the mean before."""
    ahead = (time >= edge - before) & (time <= edge)
    after = (time >= edge) & (time <= edge + window)
    if time[-1] < edge + window or np.count_nonzero(ahead) < 2 or np.count_nonzero(after) < 2:
        raise ModelError(f"record {time[0]:g}..{time[-1]:g} s does not hold {before:g} s before "
                         f"and {window:g} s after the edge at {edge:g} s")
    reference = _window_mean(time[ahead], value[ahead])
    return max(float(np.max(value[after])) - reference, reference - float(np.min(value[after])))


def glitch(time, value, edge, before=GLITCH_BEFORE, window=GLITCH_WINDOW):
    """Range-change glitch of a record in V, as the func bench reads it."""
    time, value = _vectors("time", time, "value", value, 4)
    if np.any(np.diff(time) <= 0):
        raise ModelError("time must rise strictly")
    return _excursion(time, value, _finite("edge", edge), before, window)


def range_change_glitch(filter_model, source, target, level=None, before=GLITCH_BEFORE,
                        window=GLITCH_WINDOW):
    """(glitch in V, time, v_int) of the loop at rest at level, changed from source to target.

    The level defaults to that of the change's block run.
    """
    try:
        change = filter_model.changes[source, target]
    except KeyError:
        raise ModelError(f"no range change from {source!r} to {target!r}") from None
    level = change.level if level is None else _finite("level", level)

    # The grid holds the change's own record points, so its fastest part is
    # sampled as finely as the block run sampled it.
    t_stop = before + window
    grid = np.linspace(0.0, t_stop, GLITCH_POINTS)
    grid = np.unique(np.concatenate((grid, before + change.time[change.time <= window])))
    time, v_int = simulate(filter_model, [(0.0, source), (before, target)], lambda t: level,
                           t_stop, t_eval=grid)
    return _excursion(time, v_int, before, before, window), time, v_int


def thd_percent(filter_model, range_name, amplitude_pp, frequency, level=MID_LEVEL):
    """THD in percent of V_INT for a sine of amplitude_pp (V) at frequency (Hz) about level."""
    range_model = _range(filter_model, range_name)
    amplitude_pp = _finite("amplitude", amplitude_pp)
    frequency = _finite("frequency", frequency)
    level = _finite("level", level)
    if not (amplitude_pp > 0 and frequency > 0):
        raise ModelError("amplitude and frequency must be positive")

    # settling then the record
    period = 1 / frequency
    time_constant = 1 / (2 * np.pi * corner_hz(range_model, level))
    settle = max(SETTLE_TIME_CONSTANTS * time_constant, SETTLE_PERIODS * period)
    settle = math.ceil(settle / period) * period
    t_stop = settle + THD_PERIODS * period
    count = (THD_PERIODS + 1) * RECORD_POINTS_PER_PERIOD + 1
    t_eval = t_stop - (period / RECORD_POINTS_PER_PERIOD) * np.arange(count)[::-1]

    omega = 2 * np.pi * frequency
    amplitude = amplitude_pp / 2

    def sine(time):
        return level + amplitude * math.sin(omega * time)

    time, v_int = simulate(filter_model, [(0.0, range_name)], sine, t_stop, t_eval=t_eval)
    try:
        return thd.thd_percent(time, v_int, frequency, periods=THD_PERIODS)
    except thd.ThdError as error:
        raise ModelError(f"range {range_name}: {error}") from None


def thd_sweep(filter_model, range_name, amplitudes_pp, frequencies, level=MID_LEVEL):
    """THD in percent, one row for each amplitude and one column for each frequency."""
    amplitudes_pp = np.atleast_1d(np.asarray(amplitudes_pp, dtype=float))
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if amplitudes_pp.ndim != 1 or frequencies.ndim != 1:
        raise ModelError("amplitudes and frequencies must be 1-D")

    result = np.empty((amplitudes_pp.size, frequencies.size))
    for row, amplitude_pp in enumerate(amplitudes_pp):
        for column, frequency in enumerate(frequencies):
            result[row, column] = thd_percent(filter_model, range_name, amplitude_pp,
                                              frequency, level)
    return result


def settling_time(filter_model, range_name, v_from, v_to, tolerance=1e-3):
    """Time in s after an input step at t = 0 until V_INT stays within tolerance (V) of its end."""
    range_model = _range(filter_model, range_name)
    v_from = _finite("v_from", v_from)
    v_to = _finite("v_to", v_to)
    tolerance = _finite("tolerance", tolerance)
    if not tolerance > 0:
        raise ModelError(f"tolerance {tolerance:g} V must be positive")

    start = steady_state(range_model, v_from)
    final = steady_state(range_model, v_to)
    step = abs(start - final)
    if step <= tolerance:
        return 0.0

    def held(time):
        return v_to

    # The run is doubled until its end lies well inside the tolerance, so a
    # slow tail past the first record is never missed.
    time_constant = 1 / (2 * np.pi * corner_hz(range_model, v_to))
    duration = time_constant * (math.log(step / tolerance) + 5)
    for _ in range(SETTLING_TRIES):
        t_eval = np.linspace(0.0, duration, SETTLING_POINTS)
        time, v_int = simulate(filter_model, [(0.0, range_name)], held, duration,
                               v_start=start, t_eval=t_eval)
        excess = np.abs(v_int - final) - tolerance
        if excess[-1] <= -SETTLED_MARGIN * tolerance:
            index = np.flatnonzero(excess > 0)[-1]
            fraction = excess[index] / (excess[index] - excess[index + 1])
            return float(time[index] + fraction * (time[index + 1] - time[index]))
        duration *= 2
    raise ModelError(f"range {range_name}: V_INT does not settle within {tolerance:g} V "
                     f"of {final:.6g} V in {duration / 2:.3g} s")


# ---------------------------------------------------------------------------
# Block data files
# ---------------------------------------------------------------------------

def _table(path, names):
    if not path.is_file():
        raise ModelError(f"{path}: missing block data file")
    try:
        return wrdata.read(path, names)
    except wrdata.WrdataError as error:
        raise ModelError(str(error)) from None


def _checked(path, build, *arguments):
    try:
        return build(*arguments)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def _at_corner(path, frequency, values, corner):
    if frequency[0] <= 0:
        raise ModelError(f"{path}: frequency must be positive")
    if not frequency[0] <= corner <= frequency[-1]:
        raise ModelError(f"{path}: sweep {frequency[0]:g}..{frequency[-1]:g} Hz misses "
                         f"the nominal corner {corner:g} Hz")
    return float(np.interp(np.log(corner), np.log(frequency), values))


def _lag(path, table, corner):
    real = _at_corner(path, table["frequency"], table["gmre"], corner)
    imaginary = _at_corner(path, table["frequency"], table["gmim"], corner)
    if not real > 0:
        raise ModelError(f"{path}: real transconductance {real:.3g} A/V at {corner:g} Hz "
                         "is not positive")
    lag = -imaginary / (real * 2 * np.pi * corner)
    if lag < 0:
        if -lag >= LEAD_LIMIT:
            raise ModelError(f"{path}: OTA current leads by {-lag:.3g} s at {corner:g} Hz")
        lag = 0.0
    return lag


def _level(level):
    if not (isinstance(level, str) and level.isdigit()):
        raise ModelError(f"level {level!r} must be digits in hundredths of a volt")
    return int(level) / 100


def read_blocks(folder, ranges=("low", "high", "slow"), levels=("040", "055", "070"),
                changes=(("high", "low", "070"), ("low", "high", "040"), ("slow", "low", "070"),
                         ("low", "slow", "070"))):
    """FilterModel from the block data files in folder.

    changes lists (source, target, level) of each range change whose glitch
    the model carries, as the glitch block run made them.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise ModelError(f"{folder}: no such block data folder")
    for level in levels:
        _level(level)

    models = {}
    for name in ranges:
        if name not in NOMINAL_CORNER_HZ:
            raise ModelError(f"range {name!r} has no nominal corner "
                             f"(ranges are {', '.join(NOMINAL_CORNER_HZ)})")
        corner = NOMINAL_CORNER_HZ[name]

        # OTA curves and output conductance
        curves, conductances, intercepts = [], [], []
        for level in levels:
            path = folder / f"ota_{name}_{level}.dat"
            table = _table(path, ("vid", "iout"))
            curve = _checked(path, ota_curve, _level(level), table["vid"], table["iout"])
            _checked(path, transconductance, curve)
            curves.append(curve)

            path = folder / f"gout_{name}_{level}.dat"
            table = _table(path, ("vint", "iout"))
            conductance, intercept = _checked(path, output_conductance, table["vint"],
                                              table["iout"])
            conductances.append(conductance)
            intercepts.append(intercept)

        # capacitor and lag at the nominal corner
        path = folder / f"cint_{name}.dat"
        table = _table(path, ("frequency", "cint"))
        c_int = _at_corner(path, table["frequency"], table["cint"], corner)
        if not c_int > 0:
            raise ModelError(f"{path}: C_INT {c_int:.3g} F at {corner:g} Hz is not positive")

        path = folder / f"lag_{name}.dat"
        lag = _lag(path, _table(path, ("frequency", "gmre", "gmim")), corner)

        path = folder / f"noise_ota_{name}.dat"
        table = _table(path, ("frequency", "inoise"))
        ota_noise = _checked(path, fit_noise, table["frequency"], table["inoise"])

        models[name] = _checked(folder, RangeModel, name, curves, conductances, intercepts,
                                c_int, ota_noise, lag)

    path = folder / "noise_buf.dat"
    table = _table(path, ("frequency", "inoise"))
    buffer_noise = _checked(path, fit_noise, table["frequency"], table["inoise"])

    # range changes
    found = {}
    for entry in changes:
        if len(entry) != 3:
            raise ModelError(f"change {entry!r} must be (source, target, level)")
        source, target, level = entry
        for name in (source, target):
            if name not in models:
                raise ModelError(f"change {source} to {target} names no range {name!r} "
                                 f"(ranges are {', '.join(models)})")
        path = folder / f"glitch_{source}_{target}_{level}.dat"
        table = _table(path, ("time", "iout", "vrange"))
        found[source, target] = _checked(path, range_change, source, target, _level(level),
                                         table["time"], table["iout"], table["vrange"])
    return FilterModel(models, buffer_noise, found)
