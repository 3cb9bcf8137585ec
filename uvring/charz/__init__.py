# ----------------------------------------------------------------------------------------
# __init__.py  The characteriser's measurement core
# ----------------------------------------------------------------------------------------
from .arcs import FUNCTIONS, ArcError
from .characteriser import (LOADS_FF, PARTS, TRANSITIONS_PS, CharzError, characterise,
                            characterise_all)
from .constraints import ConstraintError
from .deck import DeckError
from .measure import MeasureError
from .pins import PinError
from .runner import RunFailed
from .search import SearchError

FAILURES = (ArcError, CharzError, ConstraintError, DeckError, MeasureError, PinError, RunFailed,
            SearchError)
