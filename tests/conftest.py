# ---------------------------------------------------------------------------
# conftest.py    common test settings
# ---------------------------------------------------------------------------

import os

# one BLAS thread, set before any test module imports numpy
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
