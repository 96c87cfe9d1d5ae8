import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import run_model  # noqa: E402

# reference and ratios
REF_PERIOD = 20e-9
REFERENCE = 1 / REF_PERIOD
RATIOS = (16, 20, 24)
TARGETS = {ratio: ratio * REFERENCE for ratio in RATIOS}
RANGE = (TARGETS[RATIOS[0]], TARGETS[RATIOS[-1]])

# the 1.2 GHz ratio, at which the block and loop benches run
RATIO = 24
TARGET = TARGETS[RATIO]

# oscillator bands, with higher codes slower
BANDS = 32
BAND_BITS = 5

# control window, and the bias taps as fractions of vdd
WINDOW = (0.45, 1.25)
VCAL = 0.5
VEDGE_LO = 0.3
VEDGE_HI = 0.7

# pump codes
CODES = 15
CODE_STEP = 12.5e-6

# the planned loop, which sets g = 1 at N = 24
PLAN_CURRENT = 100e-6
PLAN_RESISTANCE = 7.0e3
PLAN_GAIN = 450e6
REFERENCE_GAIN = PLAN_CURRENT * PLAN_RESISTANCE * PLAN_GAIN / RATIO
TARGET_G = 1.15
USABLE_G = (0.9, 1.4)

# per-band pump codes made at tt, the model's default where no search has chosen a code
ICP_TABLE = run_model.ICP_TABLE


def icp_code(band, path=None):
    """Pump code of band in the per-band table."""
    if band not in range(BANDS):
        raise run_model.ModelError("band %r outside 0 to %d" % (band, BANDS - 1))
    return int(run_model.icp_codes(path or ICP_TABLE)[band], 16)
