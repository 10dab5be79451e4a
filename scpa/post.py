# ============================================================================
# post.py : prints the PA figures of a finished bench run
# ============================================================================

import os
import sys
from pathlib import Path

from scpa.measure import MeasureError, pa_figures
from scpa.raw import RawError, Waveforms


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m scpa.post RAWFILE")
    path = Path(os.environ.get("SIGNOFF_DIR", "."), argv[1])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = pa_figures(Waveforms(path), vdd)
    except (MeasureError, RawError) as error:
        sys.exit(f"pa measurement failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
