"""Eye diagrams of lane waveforms, folded on the measured eye centre."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def eye_png(time, volts, centre, ui, first, last, path, title, level=None, samples=None):
    """Two UI wide, centred on a bit centre, over the bits first..last."""
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    grid = np.linspace(-ui, ui, 161)
    for bit in range(first, last):
        middle = centre + bit * ui
        if middle - ui < time[0] or middle + ui > time[-1]:
            continue
        axis.plot(grid / ui, np.interp(middle + grid, time, volts) * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    if level is not None:
        axis.axhline(level * 1e3, color="gray", linewidth=0.8, linestyle=":")
    if samples is not None:
        for sample in samples:
            axis.axvline(sample, color="tab:red", linewidth=0.8, linestyle="--")
    axis.set_xlabel("time from eye centre (UI)")
    axis.set_ylabel("mV")
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
