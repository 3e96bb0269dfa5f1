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
    axis.set_ylabel("phase error, in steps of the start's")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(png)


STATES = {1: "search", 2: "helper", 3: "hand-over", 4: "locked"}


def cold(path, png, title):
    names, data = table(path)
    time, frequency, state, error = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(time, frequency, lw=1)
    for code, name in STATES.items():
        inside = np.nonzero(state == code)[0]
        if inside.size:
            top.axvspan(time[inside[0]], time[inside[-1]], alpha=0.12, color=f"C{code}", label=name)
    top.set_ylabel("oscillator (GHz)")
    top.legend(fontsize=7, ncol=4, loc="upper right")

    # the phase only from the helper on, since the search runs the divider from restarts
    helper = np.nonzero(state >= 2)[0]
    keep = np.arange(helper[0] if helper.size else 0, time.size)
    bottom.plot(time[keep], np.clip(error[keep], -100, 100), lw=1)
    bottom.axhspan(-2, 2, color="grey", alpha=0.3)
    bottom.set_ylim(-100, 100)
    bottom.set_ylabel("phase from final (ps)")
    bottom.set_xlabel("time from reset (us)")
    top.set_title(title, fontsize=9)
    for axis in (top, bottom):
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(png)
