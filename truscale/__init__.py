"""gm/ID sizing engine and generators for the truscale integrator."""

import os

# The engine solves thousands of 3x3 systems; BLAS threads only slow those down
# and would take the cores that the ngspice runs share.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
