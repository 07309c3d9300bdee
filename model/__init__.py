# ---------------------------------------------------------------------------
# __init__.py    model of the regulator's errors and noise
# ---------------------------------------------------------------------------

class ModelError(Exception):
    """A block run that failed, or a result that the model cannot use."""
