"""Double-layer voltage over the model's 1000-pulse train at each corner of a sign-off run."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import model_bench
import waveform
from waveform import WaveformError

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def residues(path):
    """Double-layer voltage at the end of each discharge, and the whole trace of the last pulse."""
    wave = waveform.read(path, ["v(dis)", "vdl"])
    ends = model_bench.train_ends(path, wave, 0.5 * np.max(wave["v(dis)"]))
    last = wave["time"] >= ends[-1] - model_bench.DISCHARGE_END
    return np.interp(ends, wave["time"], wave["vdl"]), wave["time"][last] - wave["time"][last][0], wave["vdl"][last]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/camtide")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    figure, (train, pulse) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100)
    for corner in CORNERS:
        ends, time, trace = residues(os.path.join(args.run, "spec", "model", corner, "train.txt"))
        train.plot(np.arange(1, len(ends) + 1), ends * 1e3, label=corner)
        pulse.plot(time * 1e3, trace * 1e3, label=corner)
    train.set_xlabel("pulse")
    train.set_ylabel("double layer at end of discharge (mV)")
    train.set_title("1000 pulses, high-range full scale (M)", fontsize=9)
    train.legend(fontsize=7)
    pulse.set_xlabel("time in the last pulse (ms)")
    pulse.set_ylabel("double layer (mV)")
    pulse.set_title("last pulse (M)", fontsize=9)
    for axis in (train, pulse):
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.005, f"Written by make model-curve from {args.run} (bench model).", fontsize=6, color="gray")
    figure.savefig(args.png)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except WaveformError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
