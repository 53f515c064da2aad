from .cells import DEFAULTS, PCELLS
from .params import ParameterError
