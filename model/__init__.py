# ---------------------------------------------------------------------------
# __init__.py    model of the regulator's errors and noise
# ---------------------------------------------------------------------------

import math


class ModelError(Exception):
    """A block run that failed, or a result that the model cannot use."""


def finite_number(text, where):
    """The value of text, which must be a finite number; where names its place in errors."""
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not finite")
    return value
