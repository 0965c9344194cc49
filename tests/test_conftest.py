import os
import shutil
import subprocess
import sys
from pathlib import Path


def test_slow_test_fails_without_ngspice(tmp_path):
    shutil.copy(Path(__file__).with_name("conftest.py"), tmp_path / "conftest.py")
    (tmp_path / "test_simulation.py").write_text(
        "import pytest\n\n\n@pytest.mark.slow\ndef test_needs_ngspice():\n    pass\n")
    (tmp_path / "pytest.ini").write_text("[pytest]\nmarkers =\n    slow: runs ngspice\n")
    bare = os.pathsep.join(p for p in os.environ["PATH"].split(os.pathsep) if not (Path(p) / "ngspice").exists())
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                          capture_output=True, text=True, cwd=tmp_path, env=dict(os.environ, PATH=bare))
    assert done.returncode != 0
    assert "ngspice is not on PATH" in done.stdout
    assert "xfail" not in done.stdout and "1 passed" not in done.stdout
