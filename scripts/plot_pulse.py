"""Plot of one pulse: electrode current, electrode voltages and the onset in close-up."""

import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import pulse_figures  # noqa: E402
import waveform  # noqa: E402


def plot(path, output, title):
    wave = waveform.read(path, pulse_figures.COLUMNS)
    found = pulse_figures.edges(wave)
    time_us = wave["time"] * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(7, 7.5))

    axes[0].plot(time_us, wave["ie"] * 1e3, color="tab:blue")
    axes[0].set_ylabel("electrode current (mA)")
    axes[0].set_title(title)

    axes[1].plot(time_us, wave["v(e1)"], label="E1")
    axes[1].plot(time_us, wave["v(e2)"], label="E2")
    axes[1].plot(time_us, wave["vdl"], label="double layer")
    axes[1].set_ylabel("voltage (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(loc="upper right", fontsize=8)

    start = found["cath_rise"] * 1e6 - 1
    inside = (time_us > start) & (time_us < start + 8)
    axes[2].plot(time_us[inside], -wave["ie"][inside] * 1e3, color="tab:blue", label="cathodic current")
    axes[2].set_ylabel("current (mA)")
    axes[2].set_xlabel("time (us), cathodic onset")
    axes[2].legend(loc="lower right", fontsize=8)

    for axis in axes:
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveforms")
    parser.add_argument("output")
    parser.add_argument("--title", default="Camtide pulse, high range full scale, tt (extracted core)")
    args = parser.parse_args()
    plot(args.waveforms, args.output, args.title)


if __name__ == "__main__":
    main()
