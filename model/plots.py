"""Plots of the loop model's runs, from the tables that bench model and bench settle write."""
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def table(path):
    with open(path) as source:
        names = source.readline().strip().split(",")
    return names, np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)


def transfer(path, png, title):
    names, data = table(path)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    for column, name in enumerate(names[1:], start=1):
        rate = name.split("_")[1].replace("g", ".")
        axis.semilogx(data[:, 0], data[:, column], label=f"{rate} GHz")
    axis.axhline(-3, color="grey", lw=0.5, ls="--")
    axis.set_xlim(1e4, 1e8)
    axis.set_ylim(-30, 3)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("|H| (dB)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


def settle(path, png, title):
    names, data = table(path)
    figure, axis = plt.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot(data[:, 0], data[:, 1], ".", markersize=3, label="transistors (behavioural oscillator and dividers)")
    axis.plot(data[:, 0], data[:, 2], "-", lw=1, label="time-domain model")
    axis.set_xlabel("time from the start (us)")
    axis.set_ylabel("phase, in steps from the hand-over")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)
