# ------------------------------------------------------------------------------
# __init__.py    windoubler Python package
# ------------------------------------------------------------------------------

import os

# numpy's OpenBLAS and OpenMP start a spinning thread per core unless told
# otherwise, which starves the ngspice runs beside them.
os.environ["OPENBLAS_NUM_THREADS"] = "1"
os.environ["OMP_NUM_THREADS"] = "1"
