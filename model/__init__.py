# ------------------------------------------------------------------------------
# __init__.py   Real-number model of the garlowpass filter
# ------------------------------------------------------------------------------

import os

from trim import TrimError

# One BLAS thread, since the model bench shares the cores with the trims
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


# A subclass, so that the trim package's sign-off runner reports it plainly
class ModelError(TrimError):
    pass
