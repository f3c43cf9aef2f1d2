"""Measurement scripts run by signoff on the waveforms of the Danmir benches."""

import os

# The scripts are tiny and signoff runs many of them side by side, so we keep
# numpy's BLAS pool to one thread. It would otherwise spin up every core.
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")
