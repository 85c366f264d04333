"""Production trim search for the converter's comparator offset and TDC delay."""

from .procedure import (LSB_VOLTS, TrimResult, comparator_trim, residual_offset, tdc_threshold_volts,
                        tdc_trim, trim_all)

__all__ = ["LSB_VOLTS", "TrimResult", "comparator_trim", "residual_offset", "tdc_threshold_volts",
           "tdc_trim", "trim_all"]
