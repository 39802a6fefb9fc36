#!/usr/bin/env python3
"""Wall-clock time of one pulse-bench run at ss."""

import os
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from delay_chain import CORNERS  # noqa: E402
from pulse_runs import ROOT, pulse_job  # noqa: E402

from estack.spice import run  # noqa: E402

RUNS = ROOT / "build" / "side" / "time_ss"
REPEATS = 2


def main():
    corner = next(corner for corner in CORNERS if corner.name == "ss")
    timings = []

    # run one after the other, so that each run has its core to itself
    for index in range(1, REPEATS + 1):
        load = os.getloadavg()[0]
        print(f"time_ss: run {index} of {REPEATS} at ss (70 C, 6.27 V, cap_wcs, dl 1), "
              f"load average {load:.2f} on {os.cpu_count()} cores", flush=True)
        start = time.perf_counter()
        result = run(pulse_job(f"ss_run{index}", corner), RUNS)
        seconds = time.perf_counter() - start
        timings.append((index, load, seconds, result.figures["rise_ns"]))
        print(f"time_ss: run {index} took {seconds:.1f} s", flush=True)

    print()
    print(f"{'run':>4} {'load':>6} {'wall s':>7} {'rise ns':>8}")
    for index, load, seconds, rise in timings:
        print(f"{index:>4} {load:6.2f} {seconds:7.1f} {rise:8.3f}")
    print(f"time_ss: run folders under {RUNS.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
