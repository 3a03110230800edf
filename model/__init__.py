from .loop import run
from .params import ParamError, load
from .spectrum import in_band, sndr_db
