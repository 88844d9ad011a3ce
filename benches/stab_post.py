"""Least stability factor over bands, codes and frequency, in the differential and the common mode."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from taitune import measure  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = {}
    for band in range(4):
        for code in range(16):
            data = measure.read_wrdata(folder / f"sp_b{band}_c{code}.txt")
            differential, common = measure.mixed_mode(measure.s_matrix(data))
            for mode, s in (("dd", differential), ("cc", common)):
                factor = measure.mu(s)
                index = int(np.argmin(factor))
                point = (float(factor[index]), band, code, float(data["frequency"][index]), float(1 / abs(s[index, 1, 1])))
                if mode not in worst or point[0] < worst[mode][0]:
                    worst[mode] = point
    mode = min(worst, key=lambda key: worst[key][0])
    value, band, code, frequency, bound = worst[mode]
    print(f"mu_min = {value:.6g}")
    print(f"mu_dd_min = {worst['dd'][0]:.6g}")
    print(f"mu_cc_min = {worst['cc'][0]:.6g}")
    print(f"worst_band = {band}")
    print(f"worst_code = {code}")
    print(f"worst_ghz = {frequency / 1e9:.4g}")
    print(f"worst_mode_common = {int(mode == 'cc')}")
    print(f"inverse_s22_at_worst = {bound:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
