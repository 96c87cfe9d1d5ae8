import subprocess
import sys
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"


@pytest.mark.parametrize("name", ["plan", "measure", "ngspice", "vco", "bias", "pump", "lockwin", "pfd", "loop", "model",
                                  "drift", "filter", "fits", "jitter", "swaps", "calibration", "icp_table", "ring_top"])
def test_bench_module_imports_first(name):
    # each bench module is the first one its process imports, so a circular import shows only there
    done = subprocess.run([sys.executable, "-c", "import pllbench.%s" % name], cwd=BENCHES,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr[-800:]
