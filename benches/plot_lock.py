#!/usr/bin/env python3
"""Lock transient plot from a trace of the loop bench (start_trace.txt)."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("trace")
    parser.add_argument("png")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    trace = np.loadtxt(args.trace, ndmin=2)
    if trace.shape[1] != 3 or len(trace) < 2:
        print(f"{args.trace}: expected three columns and two or more rows", file=sys.stderr)
        return 1
    time_ns = trace[:, 0] * 1e9

    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    phase.plot(time_ns, trace[:, 1] * 1e12, marker=".", linewidth=0.8)
    phase.axhspan(-50, 50, color="0.9")
    phase.set_ylabel("t8 - t0 (ps)")
    phase.set_title(args.title, fontsize=9)
    control.plot(time_ns, trace[:, 2], linewidth=0.8)
    control.set_ylabel("vctrl (V)")
    control.set_xlabel("time (ns)")
    for axis in (phase, control):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
