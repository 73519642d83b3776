"""S-parameters of the bench channel between 40 ohm ports, from ngspice .ac runs of its ladders."""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from matched_strobe import spice  # noqa: E402

PORT_OHM = 40.0
STEP_HZ = 20e6
STOP_HZ = 20e9
CHANNEL = ROOT / "bench" / "channel.sp"

# port order of the subcircuits
DQ_PORTS = ["near", "far", "near_a1", "far_a1", "near_a2", "far_a2"]
SINGLE_PORTS = ["near", "far"]


def copy_lines(tag, cell, ports, driven):
    """One copy of a channel with every port behind PORT_OHM and a 1 V source on port `driven`."""
    lines = [f"* {cell} driven at {ports[driven]}"]
    nodes = []
    for k, port in enumerate(ports):
        node = f"{tag}_{port}"
        nodes.append(node)
        if k == driven:
            lines += [f"V{tag} {tag}_source 0 dc 0 ac 1", f"R{tag}_{port} {tag}_source {node} {PORT_OHM:g}"]
        else:
            lines.append(f"R{tag}_{port} {node} 0 {PORT_OHM:g}")
    lines.append(f"X{tag} {' '.join(nodes)} {cell}")
    return lines, nodes


def deck(copies, table):
    """copies is [(tag, cell, ports, driven)]. Writes real and imaginary port voltages of every copy."""
    lines = ["* channel S-parameters between 40 ohm ports", f".include {CHANNEL}"]
    vectors = []
    for tag, cell, ports, driven in copies:
        body, nodes = copy_lines(tag, cell, ports, driven)
        lines += body
        vectors += nodes
    count = int(round(STOP_HZ / STEP_HZ))
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"ac lin {count} {STEP_HZ:g} {STOP_HZ:g}"]
    saved = []
    for node in vectors:
        lines += [f"let {node}_re = real(v({node}))", f"let {node}_im = imag(v({node}))"]
        saved += [f"{node}_re", f"{node}_im"]
    lines += [f"wrdata {table} {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_half(folder, name, copies):
    spice.run(deck(copies, f"{name}.txt"), folder, name)
    table = spice.read_table(Path(folder) / f"{name}.txt", stop=STOP_HZ)
    return table


def scattering(table, tag, ports, driven):
    """Column `driven` of S: with a 1 V source behind Z0 the incident wave is 1/2, so
    S_ij = 2 V_i off the diagonal and 2 V_j - 1 on it."""
    column = []
    for k, port in enumerate(ports):
        volts = table[f"{tag}_{port}_re"] + 1j * table[f"{tag}_{port}_im"]
        column.append(2 * volts - 1 if k == driven else 2 * volts)
    return np.array(column)


def simulate(folder):
    """(frequency, S of channel_dq (6 x 6), S of channel_single (2 x 2)), every S as [freq, i, j].

    The near ends are driven in one deck and the far ends in the other, so the two run side by side.
    """
    folder = Path(folder).resolve()
    halves = {"near": [], "far": []}
    for driven, port in enumerate(DQ_PORTS):
        halves["far" if port.startswith("far") else "near"].append((f"dq{driven}", "channel_dq", DQ_PORTS, driven))
    for driven, port in enumerate(SINGLE_PORTS):
        halves[port].append((f"single{driven}", "channel_single", SINGLE_PORTS, driven))

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {name: pool.submit(run_half, folder / name, f"channel_{name}", copies) for name, copies in halves.items()}
        tables = {name: run.result() for name, run in runs.items()}

    frequency = tables["near"]["frequency"]
    if not np.allclose(frequency, tables["far"]["frequency"]):
        raise spice.SimulationError("the two .ac runs do not share their frequencies")
    dq = np.zeros((frequency.size, len(DQ_PORTS), len(DQ_PORTS)), dtype=complex)
    single = np.zeros((frequency.size, 2, 2), dtype=complex)
    for name, copies in halves.items():
        for tag, cell, ports, driven in copies:
            target = dq if cell == "channel_dq" else single
            target[:, :, driven] = scattering(tables[name], tag, ports, driven).T
    return frequency, dq, single


if __name__ == "__main__":
    f, s_dq, s_single = simulate(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "model" / "channel")
    index = np.argmin(np.abs(f - 4e9))
    print(f"through loss at 4 GHz = {-20 * np.log10(abs(s_dq[index, 1, 0])):.3f} dB")
    print(f"reciprocity error = {np.max(np.abs(s_dq - s_dq.transpose(0, 2, 1))):.3g}")
