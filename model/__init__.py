import os

# the hot loop works on matrices of a few rows, where BLAS threads only cost time and cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

from .figures import dc_mean, sndr_db, three_tones, tone, worst_and_mean  # noqa: E402
from .loop import simulate  # noqa: E402
from .params import ModelError, Params, load  # noqa: E402

__all__ = ["ModelError", "Params", "dc_mean", "load", "simulate", "sndr_db", "three_tones", "tone", "worst_and_mean"]
