"""Measurement, trim and bench code of pienotch-lna."""

import os

# The fits solve many small matrices, where more BLAS threads only take cores
# from the simulations running beside them. Set before numpy is first loaded.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
