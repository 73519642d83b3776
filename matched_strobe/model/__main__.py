"""Builds the model at one corner from its block figures and prints its eyes and margin."""

import argparse
import os
import sys

import numpy as np

import matched_strobe.model as model
from matched_strobe.measure import prbs
from matched_strobe.model import link


def pulse_errors(fitted):
    """Largest difference between the pulse responses of the fit and of the inverse FFT of the .ac
    samples, each as a fraction of its own peak."""
    fit, measured = model.channel_pulses(fitted), model.channel_pulses(fitted, measured=True)
    return {name: float(np.max(np.abs(fit[name] - measured[name])) / np.max(np.abs(measured[name]))) for name in fit}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", help="blocks.json of one corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/model"))
    parser.add_argument("--codes", type=int, nargs=4, metavar=("READ_SLAVE", "VREF", "TRIM_RISE", "TRIM_FALL"),
                        help="trained codes, for the timing margin about their sampling point")
    args = parser.parse_args()

    blocks = model.load_blocks(args.blocks)
    started = os.times()
    fitted = model.network(args.folder)
    after_fit = os.times()

    bits = prbs.prbs7(128, model.DQ_SEED)
    ibis = model.ibis_driver(blocks)
    write_height, write_width = model.write_eye(blocks, bits)
    write_link = model.write_link(blocks)
    read_link = model.read_link(blocks)
    vref = model.nearest_vref(blocks, 0.5 * (read_link.low + read_link.high))
    read_height, read_width = model.read_eye(blocks, bits, vref)
    statistical = model.statistical_write(blocks)
    window = model.statistical_read(blocks)
    margin = model.margin_ui(blocks, args.codes[0], args.codes[1], tuple(args.codes[2:])) if args.codes else None
    finished = os.times()

    index = int(np.argmin(np.abs(fitted.frequency - 4e9)))
    figures = {
        "channel_loss_db": -20 * np.log10(abs(fitted.measured[index, link.FAR, link.NEAR])),
        "fit_rms": fitted.rms_error,
        **{f"fit_{name}_pulse_error": error for name, error in pulse_errors(fitted).items()},
        "driver_pu_ohm": ibis.pullup_ohm, "driver_pd_ohm": ibis.pulldown_ohm, "c_comp_ff": ibis.c_comp * 1e15,
        "odt_ohm": model.odt_ohm(blocks),
        "write_low_v": write_link.low, "read_low_v": read_link.low,
        "write_eye_mv": write_height * 1e3, "write_eye_ui": write_width,
        "read_vref_v": vref, "read_eye_mv": read_height * 1e3, "read_eye_ui": read_width,
        "write_stat_eye_mv": statistical["height_mv"], "write_stat_eye_ui": statistical["width_ui"],
        "read_stat_window_ui": window["width_ui"], "read_stat_height_mv": window["height_mv"],
        "read_stat_vref_v": window["threshold_v"],
    }
    if margin:
        figures |= {"margin_ui": margin["margin_ui"], "margin_setup_ui": margin["setup_ui"],
                    "margin_hold_ui": margin["hold_ui"], "margin_window_ui": margin["window_ui"],
                    "margin_sampling_offset_ui": margin["sampling_offset_ui"], "margin_height_mv": margin["height_mv"]}
    jitter = model.impairments(blocks)
    print(f"model at {blocks['corner']} from {args.blocks} ({blocks.get('source', 'no source given')})")
    print("deterministic eyes: the lane's 128-bit PRBS7 and seeds, widths at 0.7 VDDQ (write) and vref (read)")
    print(f"statistical eyes at BER {jitter.ber:g}: noise {jitter.noise_mv:g} mV rms, random jitter "
          f"{jitter.random_jitter_ps:.3g} ps rms, dual-Dirac {jitter.deterministic_jitter_ps:.3g} ps, "
          f"worse crosstalk: write {statistical['crosstalk']}, read {window['crosstalk']}; the read window is at the "
          f"Vref code nearest the middle of the eye")
    if not margin:
        print("no codes given (--codes), so no timing margin")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"model_cpu_s = {finished.user + finished.system - started.user - started.system:.1f}")
    print(f"fit_cpu_s = {after_fit.user + after_fit.system - started.user - started.system:.1f}")
    print(f"ngspice_cpu_s = {finished.children_user + finished.children_system - started.children_user - started.children_system:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
