# ---------------------------------------------------------------------------
# fit.py  block characteristics fitted to the block runs
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import minimize_scalar, nnls

from lpf.vectors import checked_pair

GM_WINDOW                 = 10e-3
MIN_CURVE_POINTS          = 5
MIN_WINDOW_POINTS         = 3
EXPONENT_RANGE            = (0.5, 1.5)
FALL_LIMIT                = 0.01
LINE_LIMIT                = 0.1
LINE_FLOOR                = 1e-12
EXPONENT_TOLERANCE        = 1e-9
MIN_RECORD_POINTS         = 20
SETTLED_SHARE             = 0.1
TAIL_LIMIT                = 0.05
TAIL_FLOOR                = 1e-17


class ModelError(ValueError):
    pass


def checked_vectors(first_name, first, second_name, second, minimum):
    return checked_pair(ModelError, first_name, first, second_name, second, minimum)


def finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    return value


# ---------------------------------------------------------------------------
# OTA transfer and output conductance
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
    level = finite("level", level)
    vid, current = checked_vectors("vid", vid, "current", current, MIN_CURVE_POINTS)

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
    vint, current = checked_vectors("vint", vint, "current", current, 3)
    if np.any(np.diff(vint) <= 0):
        raise ModelError("vint must rise strictly")

    slope, intercept = np.polyfit(vint, current, 1)
    residual = np.max(np.abs(current - (slope * vint + intercept)))
    scale = max(abs(slope) * (vint[-1] - vint[0]), LINE_FLOOR)
    if residual > LINE_LIMIT * scale:
        raise ModelError(f"VINT sweep leaves the line by {residual:.3g} A, more than "
                         f"{LINE_LIMIT:g} of {scale:.3g} A")
    return float(-slope), float(intercept)


# ---------------------------------------------------------------------------
# Noise density
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class NoiseFit:
    white: float
    flicker: float
    exponent: float = 1.0

    def __post_init__(self):
        for name in ("white", "flicker"):
            value = finite(name, getattr(self, name))
            if value < 0:
                raise ModelError(f"{name} term {value:.3g} is negative")
            object.__setattr__(self, name, value)
        exponent = finite("exponent", self.exponent)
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
    frequency, density = checked_vectors("frequency", frequency, "density", density, 3)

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


# ---------------------------------------------------------------------------
# Range change
# ---------------------------------------------------------------------------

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


def window_mean(time, value):
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def pin_edge(time, pin):
    """Time in s of a pin's first crossing of its midpoint, for a record with one edge."""
    time, pin = checked_vectors("time", time, "pin", pin, 2)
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
    level = finite("level", level)
    time, current = checked_vectors("time", time, "current", current, MIN_RECORD_POINTS)
    _, pin = checked_vectors("time", time, "pin", pin, MIN_RECORD_POINTS)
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
    settled = window_mean(time[last], current[last])
    earlier = window_mean(time[before_last], current[before_last])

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
