#!/usr/bin/env python3
"""Plot one conversion from the converter bench's waveform file."""

import argparse
import sys

import numpy as np


def read_raw(path):
    """Vectors of an ngspice binary raw file with one real plot."""
    data = open(path, "rb").read()
    marker = b"Binary:\n"
    start = data.index(marker)
    header = data[:start].decode("latin-1").splitlines()
    count = next(int(line.split(":")[1]) for line in header if line.startswith("No. Variables"))
    points = next(int(line.split(":")[1]) for line in header if line.startswith("No. Points"))
    first = header.index("Variables:") + 1
    names = [header[first + i].split()[1] for i in range(count)]
    values = np.frombuffer(data[start + len(marker):], dtype=np.float64, count=count * points)
    return dict(zip(names, values.reshape(points, count).T))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", help="converter.raw from the converter bench's run folder")
    parser.add_argument("png")
    parser.add_argument("--frame", type=int, default=3, help="which normal frame, from 0")
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    print(f"reading {args.raw}")
    waves = read_raw(args.raw)
    time = waves["time"]
    start = 25.625e-9 + args.frame * 500e-9
    window = (time >= start) & (time <= start + 500e-9)
    t = (time[window] - start) * 1e9

    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(7, 7))
    axes[0].plot(t, waves["v(xana.top_p)"][window], label="top_p")
    axes[0].plot(t, waves["v(xana.top_n)"][window], label="top_n")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right")
    axes[1].plot(t, 1e3 * (waves["v(xana.top_p)"][window] - waves["v(xana.top_n)"][window]))
    axes[1].set_ylabel("top_p - top_n (mV)")
    axes[1].set_ylim(-40, 40)
    axes[2].plot(t, waves["v(xana.clock_i)"][window], label="comparator clock")
    axes[2].plot(t, waves["v(q)"][window], label="q")
    axes[2].plot(t, waves["v(sample)"][window], label="sample", alpha=0.6)
    axes[2].set_ylabel("V")
    axes[2].legend(loc="upper right")
    axes[3].plot(t, waves["v(xana.bp0)"][window], label="element 0, side p")
    axes[3].plot(t, waves["v(xana.bn0)"][window], label="element 0, side n")
    axes[3].plot(t, waves["v(xana.bp16)"][window], label="element 16, side p")
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time from frame start (ns)")
    axes[3].legend(loc="upper right")
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
