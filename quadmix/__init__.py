from .raw import Raw, RawError, read
from .spectrum import MeasureError
