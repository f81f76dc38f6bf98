# ==============================================================================
# __init__.py  Ledra measurement package
# ==============================================================================

from .measure import (MeasureError, crossings, delays, endpoint_inl, frequency,
                      phase_margin, startup_periods, worst)
from .waveform import Waveform, WaveformError, read_wrdata

__all__ = [
    "MeasureError",
    "Waveform",
    "WaveformError",
    "crossings",
    "delays",
    "endpoint_inl",
    "frequency",
    "phase_margin",
    "read_wrdata",
    "startup_periods",
    "worst",
]
