import argparse
import os
import sys
from pathlib import Path

import numpy as np

from .rf import MeasurementError, iip3_dbm, tone_power_dbm
from .spice import SimulationError, read_wrdata

TONES = (860e6, 870e6)
EMF_PEAK = 28.25e-3
SOURCE_OHM = 50.0
WINDOW = 200e-9


def input_dbm():
    return 10 * np.log10(EMF_PEAK ** 2 / (8 * SOURCE_OHM) / 1e-3)


def iip3_from_wave(time, voltage):
    step = time[-1] - time[-2]
    keep = time > time[-1] - WINDOW + step / 2
    time, voltage = time[keep], voltage[keep]
    f1, f2 = TONES
    fundamental, lower, upper = tone_power_dbm(time, voltage, [f1, 2 * f1 - f2, 2 * f2 - f1])
    return iip3_dbm(input_dbm(), fundamental, max(lower, upper))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input IP3 from the two_tone bench output.")
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("no run folder: give --dir or set SIGNOFF_DIR")
    try:
        data = read_wrdata(Path(folder) / "two_tone.txt", 1)
        print(f"iip3_dbm = {iip3_from_wave(data[:, 0], data[:, 1]):.4f}")
    except (SimulationError, MeasurementError) as exc:
        print(f"two_tone: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
