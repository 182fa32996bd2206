# ==============================================================================
# __init__.py          Measurement package of the dhoflf filter
# ==============================================================================
"""Raw-file reading and the figures measured on the dhoflf benches.

Every failure to measure raises MeasureError, never a zero or NaN figure.
"""

from .common import MeasureError
from .poles import fit_poles, high_pair, highest_q_pair
from .rawfile import RawPlot, read_last_point, read_raw, read_raw_plots
from .response import (check_polarity, cutoff_3db, design_edge, gain_at, phase_deg, ripple,
                       ripple_edge, to_db, trim_figures)
from .settle import expect_final, final_value, settle_time
from .spectrum import thd_dbc, tone_amplitudes, tone_gain_db
from .worst import worst, worst_corner

__all__ = [
    "MeasureError", "fit_poles", "high_pair", "highest_q_pair", "RawPlot", "read_last_point", "read_raw", "read_raw_plots",
    "check_polarity", "cutoff_3db", "design_edge", "gain_at", "phase_deg", "ripple",
    "ripple_edge", "to_db", "trim_figures",
    "expect_final", "final_value", "settle_time",
    "thd_dbc", "tone_amplitudes", "tone_gain_db",
    "worst", "worst_corner",
]
