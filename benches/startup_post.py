# =============================================================================
# startup_post.py  Settling time from a start-up record
# =============================================================================
"""Read startup_record.txt in the run folder and print settle_us, the slowest
of the recorded quantities to stay within 2% after the supply ramp ends."""

import os
import pathlib
import sys

# One BLAS thread: the arrays here are small, and idle BLAS threads spin
# on the cores of the runs beside this one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np                                              # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from tickpulse.settle import SettleError, settle_time      # noqa: E402


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: startup_post.py NAME:FLOOR ...")
    columns = [argument.split(":") for argument in sys.argv[1:]]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    ramp_us = os.environ.get("SIGNOFF_RAMP_US")
    if ramp_us is None:
        sys.exit("startup_post: SIGNOFF_RAMP_US is not set")
    record = folder / "startup_record.txt"
    if not record.exists():
        sys.exit(f"startup_post: {record} is missing")
    data = np.loadtxt(record, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        sys.exit(f"startup_post: {data.shape[1]} columns, expected {2 * len(columns)}")
    ramp_s = float(ramp_us) * 1e-6
    worst = 0.0
    try:
        for index, (name, floor) in enumerate(columns):
            time, value = data[:, 2 * index], data[:, 2 * index + 1]
            settle = settle_time(time, value, ramp_s, floor=float(floor))
            print(f"settle_{name}_us = {settle * 1e6:.4f}")
            worst = max(worst, settle)
    except SettleError as error:
        sys.exit(f"startup_post: {error}")
    print(f"settle_us = {worst * 1e6:.4f}")


if __name__ == "__main__":
    main()
