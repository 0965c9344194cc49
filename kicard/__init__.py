import os

__version__ = "0.1.0"

# the least-squares fits take another path with another BLAS thread count, and a card that moves with the
# machine's core count cannot be reproduced, so every BLAS library runs on one thread
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"
