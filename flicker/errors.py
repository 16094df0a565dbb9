# Flicker package errors


class FlickerError(Exception):
    """Base class of every error raised by the flicker package."""


class KitError(FlickerError):
    """The kit's model files are missing or read differently than expected."""


class NgspiceOutputError(FlickerError):
    """An ngspice run failed, or its log is missing, empty or garbled."""


class SpectrumError(FlickerError):
    """A noise spectrum cannot be fitted as flicker noise over a white floor."""


class FitError(FlickerError):
    """The Kf and AF line cannot be fitted from the bias points given."""


class SizingError(FlickerError):
    """No geometry in the allowed range meets the budgets and caps."""
