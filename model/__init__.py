# ----------------------------------------------------------------------
# __init__.py   behavioural model of the feschop amplifier
# ----------------------------------------------------------------------
from .parameters import ParameterError, read_parameters, write_parameters
from .evaluate import RIPPLE_KEYS, REQUIRED, evaluate, evaluate_ripple

__all__ = ["ParameterError", "read_parameters", "write_parameters", "evaluate", "evaluate_ripple",
           "REQUIRED", "RIPPLE_KEYS"]
