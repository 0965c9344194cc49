import os
import subprocess
import sys


def test_kicard_pins_blas_to_one_thread_before_numpy_loads():
    environment = dict(os.environ, OPENBLAS_NUM_THREADS="4", OMP_NUM_THREADS="4")
    found = subprocess.run([sys.executable, "-c", "import kicard, numpy, os; "
                            "print(os.environ['OPENBLAS_NUM_THREADS'], os.environ['OMP_NUM_THREADS'], "
                            "numpy.__config__ is not None)"],
                           env=environment, capture_output=True, text=True, check=True)
    assert found.stdout.split() == ["1", "1", "True"]
