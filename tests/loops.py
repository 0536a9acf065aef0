# ---------------------------------------------------------------------------
# loops.py  linear loops and range changes for the model tests
# ---------------------------------------------------------------------------

import numpy as np

from lpf.fit import NoiseFit, ota_curve, range_change
from lpf.model import FilterModel, RangeModel

C_INT     = 20e-12
FC        = 10.0
GM        = 2 * np.pi * FC * C_INT
TAU       = C_INT / GM
LEVEL     = 0.55
VID       = np.linspace(-1, 1, 401)
SILENT    = NoiseFit(0.0, 0.0)


def linear_range(transconductance_value=GM, g_o=0.0, i_0=0.0, lag=0.0, name="low",
                 ota_noise=SILENT):
    curve = ota_curve(LEVEL, VID, transconductance_value * VID)
    return RangeModel(name, [curve], [g_o], [i_0], C_INT, ota_noise, lag)


def filter_of(range_model, buffer_noise=SILENT):
    return FilterModel({range_model.name: range_model}, buffer_noise)


def pulse_change(amplitude, decay, source="high", target="low", level=LEVEL, edge=2e-3,
                 stop=40e-3):
    """RangeChange of a current amplitude * exp(-t / decay) after a pin edge at edge."""
    time = np.unique(np.concatenate((np.linspace(0.0, stop, 4001),
                                     edge + np.geomspace(1e-9, stop - edge, 4000))))
    time = time[time <= stop]
    after = np.clip(time - edge, 0.0, None)
    current = 3e-12 + np.where(time >= edge, amplitude * np.exp(-after / decay), 0.0)
    pin = np.where(time < edge, 1.8, np.where(time == edge, 0.9, 0.0))
    return range_change(source, target, level, time, current, pin)
