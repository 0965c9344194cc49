import os
import subprocess
import sys

PROBE = """
import numpy
import kicard
from types import SimpleNamespace
from threadpoolctl import threadpool_info
from kicard import fit

seen = []

def residual(unit):
    seen.append(max(entry["num_threads"] for entry in threadpool_info() if entry["user_api"] == "blas"))
    return unit - 0.3

before = max(entry["num_threads"] for entry in threadpool_info() if entry["user_api"] == "blas")
problem = fit.Problem("probe", [], numpy.array([0.9, 0.1]), {27.0: None}, residual)
fit.solve(problem, 60, SimpleNamespace(flavour=SimpleNamespace(name="probe")))
print(before, min(seen), max(seen), len(seen))
"""


def test_the_fit_solves_on_one_blas_thread_when_numpy_loaded_first():
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="4", OMP_NUM_THREADS="4")
    found = subprocess.run([sys.executable, "-c", PROBE], env=environment, capture_output=True, text=True,
                           check=True, timeout=120)
    before, least, most, calls = (int(word) for word in found.stdout.split())

    # numpy loaded first keeps more than one thread outside the solve, so the limit is the solve's own
    assert before > 1
    assert least == most == 1
    assert calls > 1
