# ----------------------------------------------------------------------------------------
# __init__.py  The characteriser's measurement core
# ----------------------------------------------------------------------------------------
from .arcs import FUNCTIONS, ArcError
from .characteriser import LOADS_FF, TRANSITIONS_PS, CharzError, characterise
from .deck import DeckError
from .measure import MeasureError
from .runner import RunFailed

FAILURES = (ArcError, CharzError, DeckError, MeasureError, RunFailed)
