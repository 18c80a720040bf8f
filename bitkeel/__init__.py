class MeasureError(Exception):
    """A record that cannot be measured (missing, garbled, truncated or short)."""
