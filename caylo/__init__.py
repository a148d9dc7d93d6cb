import os

# one BLAS thread: a bench holds one core, and spinning BLAS threads tripled the eye's CPU
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
