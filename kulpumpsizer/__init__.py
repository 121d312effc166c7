"""Sizing, netlists and layout of cross-coupled charge pumps on SKY130."""

import os

# the models solve 5 by 5 systems many thousand times, where threaded BLAS only costs
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

__version__ = "0.1.0"
