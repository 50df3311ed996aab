# ---------------------------------------------------------------------------
# errors.py  exception raised by failed measurements
# ---------------------------------------------------------------------------


class MeasurementError(ValueError):
    """A waveform or search that cannot give the requested figure."""
