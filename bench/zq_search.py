"""ZQ codes of one pod_segment at a corner, found by a binary search on transistors."""

from pathlib import Path

from bench.segment_sweep import BITS, STEP, TARGET_OHM, complement, deck_head, level_source, settled_values, supplies
from matched_strobe import spice

TOP_CODE = (1 << BITS) - 1
STOP = 800e-12


class CalibrationError(RuntimeError):
    pass


def divider_deck(header, block_files, pu_code, pd_code, table):
    """Pull-up against the ZQ resistor to ground and pull-down against it to VDDQ, one segment each."""
    lines = deck_head(f"ZQ divider, pull-up code {pu_code}, pull-down code {pd_code}", header, block_files)
    lines += supplies()
    lines += [level_source("Vlow", "low", [(0.0, 0)]), level_source("Vhigh", "high", [(0.0, 1)])]
    for side, code in (("pu", pu_code), ("pd", pd_code)):
        for bit in range(BITS):
            steps = [(0.0, code >> bit & 1)]
            lines += [level_source(f"V{side}_bit{bit}", f"{side}_bit{bit}", steps),
                      level_source(f"V{side}_bit_b{bit}", f"{side}_bit_b{bit}", complement(steps))]
    pu_bits = " ".join([f"pu_bit{bit}" for bit in range(BITS)] + [f"pu_bit_b{bit}" for bit in range(BITS)])
    pd_bits = " ".join([f"pd_bit{bit}" for bit in range(BITS)] + [f"pd_bit_b{bit}" for bit in range(BITS)])
    low = " ".join(["low"] * BITS + ["high"] * BITS)
    lines += [f"Xpull_up low low {pu_bits} {low} zq_pu vdd vddq 0 pod_segment",
              f"Rzq_pu zq_pu 0 {TARGET_OHM:g}",
              f"Xpull_down high high {low} {pd_bits} zq_pd vdd vddq 0 pod_segment",
              f"Rzq_pd zq_pd vddq {TARGET_OHM:g}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP:.6g} {STOP:.6g} 0 {STEP:.6g} uic",
              f"wrdata {table} v(zq_pu) v(zq_pd) v(vddq)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def divider_ohms(path):
    """{"pu": ohm, "pd": ohm} from the settled divider voltages at the end of the run."""
    table = spice.read_table(path, stop=STOP)
    pu, pd, supply = (settled_values(table["time"], table[name], [STOP])[0] for name in ("v(zq_pu)", "v(zq_pd)", "v(vddq)"))
    if not (0 < pu < supply and 0 < pd < supply):
        raise spice.SimulationError(f"{path}: divider at {pu:.4g} V and {pd:.4g} V against {supply:.4g} V")
    return {"pu": TARGET_OHM * (supply - pu) / pu, "pd": TARGET_OHM * pd / (supply - pd)}


def segment_ohms(header, block_files, folder, pu_code, pd_code):
    name = f"zq_pu{pu_code}_pd{pd_code}"
    spice.run(divider_deck(header, block_files, pu_code, pd_code, f"{name}.txt"), folder, name)
    return divider_ohms(Path(folder) / f"{name}.txt")


def find_zq_codes(header_path, block_files, folder):
    """(pu_code, pd_code) whose segment resistance at 0.5 VDDQ is nearest the 240 ohm target.

    The search sets one bit a step from the top, keeping it while the segment is still at or above
    the target, and then picks the nearer of the last code and the next one up. Raises when a run
    fails or a code ends at 0 or 63, because then the range does not cover this corner.
    """
    header, folder = Path(header_path).resolve(), Path(folder).resolve()
    block_files = [Path(path).resolve() for path in block_files]
    codes = {"pu": 0, "pd": 0}
    for bit in reversed(range(BITS)):
        trial = {side: code | 1 << bit for side, code in codes.items()}
        ohms = segment_ohms(header, block_files, folder, trial["pu"], trial["pd"])
        for side in codes:
            if ohms[side] >= TARGET_OHM:
                codes[side] = trial[side]

    # nearer of the two codes around the target
    below = segment_ohms(header, block_files, folder, codes["pu"], codes["pd"])
    above = segment_ohms(header, block_files, folder, min(codes["pu"] + 1, TOP_CODE), min(codes["pd"] + 1, TOP_CODE))
    for side in codes:
        if codes[side] < TOP_CODE and abs(above[side] - TARGET_OHM) < abs(below[side] - TARGET_OHM):
            codes[side] += 1

    for side, code in codes.items():
        if code in (0, TOP_CODE):
            raise CalibrationError(f"{side} code ended at the limit {code}: the segment cannot reach {TARGET_OHM:g} ohm here")
    return codes["pu"], codes["pd"]
