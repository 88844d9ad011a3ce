"""Time after the supply ramp until the supply current stays within 5 % of its final value."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from taitune import measure  # noqa: E402

RAMP_END = 1e-6
CLOCK_PERIOD = 20e-9


def main():
    data = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "startup.txt")
    time, supply = data["time"], data["supply"]
    # one clock period of averaging, so the logic's edges are not taken for unsettled bias
    mean = measure.moving_average(time, supply, CLOCK_PERIOD)
    final = float(np.mean(supply[time >= time[-1] - 200e-9]))
    print(f"settle_ns = {measure.settling_time(time, mean, final, 0.05, RAMP_END) * 1e9:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
