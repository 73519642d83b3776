#!/usr/bin/env python3
"""Margin scan of the statistical read eye across the Vref codes, from one corner's block figures."""

import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matched_strobe.model as model  # noqa: E402


def margin_scan(blocks):
    """(vref volts, width in UI at the target error rate) over every Vref code, worse neighbour alignment."""
    lane = model.read_link(blocks)
    eyes = model.statistical_eyes(lane, model.impairments(blocks))
    volts = np.asarray(blocks["vref_v"], dtype=float)
    levels = next(iter(eyes.values())).levels
    volts = volts[(volts > levels[0]) & (volts < levels[-1])]
    widths = np.array([min(eye.width_ui(level) for eye in eyes.values()) for level in volts])
    return volts, widths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", help="blocks.json of one corner (bench/blocks.py, or a case in tests/cases)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    args = parser.parse_args()

    blocks = model.load_blocks(args.blocks)
    volts, widths = margin_scan(blocks)
    jitter = model.impairments(blocks)
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    axis.plot(volts * 1e3, widths, marker=".", color="tab:blue")
    axis.axhline(0.25, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("Vref (mV)")
    axis.set_ylabel(f"read eye width at {jitter.ber:g} (UI)")
    axis.set_title(f"model estimate at {blocks['corner']}: {jitter.noise_mv:g} mV rms noise, "
                   f"{jitter.random_jitter_ps:.2g} ps rms RJ, {jitter.deterministic_jitter_ps:.2g} ps DJ", fontsize=9)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    path = Path(args.out) / f"margin_scan_{blocks['corner']}.png"
    fig.savefig(path)
    plt.close(fig)
    best = int(np.argmax(widths))
    print(f"widest at code {best} ({volts[best] * 1e3:.1f} mV): {widths[best]:.3f} UI, written to {path}")


if __name__ == "__main__":
    main()
