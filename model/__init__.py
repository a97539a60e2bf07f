"""SCIRE lane model and benches."""
import os

# one thread a process: the corners run side by side on the machine's cores
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
