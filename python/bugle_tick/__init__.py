# ---------------------------------------------------------------------------
# __init__.py  bugle-tick measurement package
# ---------------------------------------------------------------------------

from .errors import MeasurementError

__all__ = ["MeasurementError"]
