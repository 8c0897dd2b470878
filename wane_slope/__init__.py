# ---------------------------------------------------------------------------
# wane_slope   measurements on column simulation results
# ---------------------------------------------------------------------------
from wane_slope.codes import code_error, dnl_inl, ideal_code, Linearity
from wane_slope.waveform import crossing_times, recovery_clocks
from wane_slope.wrdata import read_wrdata

__all__ = [
    "Linearity",
    "code_error",
    "crossing_times",
    "dnl_inl",
    "ideal_code",
    "read_wrdata",
    "recovery_clocks",
]
