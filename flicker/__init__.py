# Flicker-noise-aware sizing

from .errors import FitError, FlickerError, KitError, NgspiceOutputError, SizingError, SpectrumError

__all__ = ["FitError", "FlickerError", "KitError", "NgspiceOutputError", "SizingError", "SpectrumError"]
