# ----------------------------------------------------------------------------
# __init__.py   Measurements of the preselector benches
# ----------------------------------------------------------------------------


class MeasureError(Exception):
    """A measurement that found nothing, or an input that cannot be read."""
