"""Loop model: small-signal loop, cycle-by-cycle step, calibration sequence."""

import os

# The model's many small matrix exponentials run far slower on a threaded BLAS; this only
# takes effect when the model is imported before numpy
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
