# ------------------------------------------------------------------------------
# __init__.py   Tester trim of the garlowpass filter
# ------------------------------------------------------------------------------

import os

# Hold numpy's BLAS to one thread before any module loads it, because the
# trims of a sign-off run share the machine's cores one apiece.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")


class TrimError(RuntimeError):
    pass
