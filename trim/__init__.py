"""Production trim of the buffered VCM of lilsar_vcm_trim."""

from .search import (CODES, MAX_ROUNDS, MID_CODE, STEP_RANGE_MV, VREF_RANGE_V, TrimError, best_code, choose,
                     codes_to_read, error_mv, error_pct, figures, search)

__all__ = ["CODES", "MAX_ROUNDS", "MID_CODE", "STEP_RANGE_MV", "VREF_RANGE_V", "TrimError", "best_code", "choose",
           "codes_to_read", "error_mv", "error_pct", "figures", "search"]
