import os

# the prediction solves many small systems at once, where a pool of BLAS threads costs more than it gains, and
# CI runs on two cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
