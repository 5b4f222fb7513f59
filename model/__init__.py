# ---------------------------------------------------------------------------
# __init__.py  bit-by-bit link model of the receive lane
# ---------------------------------------------------------------------------
from model.data import DataSource
from model.link import Controls, Link, Word
from model.params import Params, ParamsError

__all__ = ["Controls", "DataSource", "Link", "Params", "ParamsError", "Word"]
