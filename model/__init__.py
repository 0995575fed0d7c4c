# ------------------------------------------------------------------------------
# __init__.py    Phase-domain model of the Bulvane loop
# ------------------------------------------------------------------------------

from .detector import Detector, DetectorParams
from .divider import DividerParams, Ripple, Rotation
from .loop import CycleResult, Plant
from .oscillator import Codes, Oscillator, OscillatorParams, linear_fine
