# Gwatta: layout primitives for switching RF power stages on IHP SG13G2

import os

# Keep BLAS on one thread. The analysis works on matrices of a few tens of rows, where
# threads only cost time, and runs share the machine's cores.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
