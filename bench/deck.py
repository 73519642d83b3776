"""One builder for every transistor deck: corner header, blocks, supplies, static codes, clocks and the run."""

import os
import re
from pathlib import Path

from bench import stimulus

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.sp"
KIT_SCHEMATIC = KIT.with_suffix(".cdl")
KIT_BUFFER = "BUFx2_ASAP7_75t_R"

STAGES = 48
FINE_UNITS = 16
TOP_COARSE = STAGES - 1
TOP_CODE = FINE_UNITS * TOP_COARSE
SLAVE_STAGES = 32
SLAVE_TOP_CODE = FINE_UNITS * (SLAVE_STAGES - 1)

CLOCK_PERIOD = 500e-12
CLOCK_EDGE = 20e-12
CLOCK_OHMS = 50
# An ideal source straight into the kit buffer's input stalls the time step.
LEVEL_OHMS = 100


def code_bits(code):
    """Coarse bits (LSB first) and the sixteen fine weights of a linear code 16c + f.

    The mixer direction flips with the coarse parity: the units on the odd input number
    f for an even c and 16 - f for an odd c, so a tap only ever changes under zero weight.
    """
    if isinstance(code, bool) or not hasattr(code, "__index__"):
        raise TypeError(f"code must be an integer, not {code!r}")
    code = code.__index__()
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} is outside 0..{TOP_CODE}")
    coarse, fine = divmod(code, FINE_UNITS)
    odd_units = fine if coarse % 2 == 0 else FINE_UNITS - fine
    return ([(coarse >> bit) & 1 for bit in range(6)],
            [int(unit < odd_units) for unit in range(FINE_UNITS)])


def bits_of(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def kit_cell(name, schematic=KIT_SCHEMATIC, layout=KIT):
    """A kit cell from the kit's schematic netlist, in the pin order of its SPICE netlist.

    The transistors are renamed for the OSDI models. We leave out the extracted parasitics
    because their milliohm resistors force tiny time steps: 22 static code buffers made a
    line run fifteen times slower and change nothing that a static level does.
    """
    order = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s+(.*)$", Path(layout).read_text())
    cell = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b", Path(schematic).read_text())
    if not order or not cell:
        raise KeyError(f"{name} is not in {schematic} and {layout}")
    lines = [f".subckt {name} {order[1].strip()}"]
    for line in cell[0].splitlines()[1:-1]:
        line = line.strip()
        if line and line[0] in "mM":
            lines.append("N" + re.sub(r"(?i)\s+w=\S+", "", line))
    return "\n".join(lines + [".ends"]) + "\n"


def defines(files, subckt):
    pattern = re.compile(rf"(?im)^\.subckt\s+{re.escape(subckt)}\s")
    return any(pattern.search(Path(path).read_text()) for path in files)


def corner_param(header_path, name):
    match = re.search(rf"(?im)^\.param\b.*?\b{name}\s*=\s*([0-9.eE+-]+)", Path(header_path).read_text())
    if not match:
        raise ValueError(f"{header_path} sets no {name}")
    return float(match[1])


def corner_vdd(header_path):
    return corner_param(header_path, "vdd")


class Deck:
    """Lines of one ngspice deck at the corner that the header sets."""

    def __init__(self, title, header, files, folder, options="klu"):
        header = Path(header).resolve()
        files = [Path(path).resolve() for path in files]
        self.lines = [f"* {title}", f".include {header}"]
        if not re.search(r"(?im)^\.param\b.*\bwire\s*=", header.read_text()):
            self.lines.append(".param wire=1")
        self.lines += [f".include {path}" for path in files]
        if not defines(files, KIT_BUFFER):
            Path(folder).mkdir(parents=True, exist_ok=True)
            buffer_file = Path(folder) / f"{KIT_BUFFER}.sp"
            buffer_file.write_text(kit_cell(KIT_BUFFER))
            self.lines.append(f".include {buffer_file.resolve()}")
        self.lines.append(f".option {options}")
        self.saved = []
        self.level_nets = {}
        self.drives = 0

    def add(self, *lines):
        self.lines.extend(lines)

    def save(self, *vectors):
        self.saved += [vector for vector in vectors if vector not in self.saved]

    # supplies

    def supplies(self, ramp, package=False):
        """VDD, VDDQ and the ideal code levels, ramped from zero over `ramp`.

        The decks hold flops and latches whose operating point ngspice cannot find, so every
        supply ramps up and the transient starts with uic. With package set, each supply
        reaches the die through the package and the die carries the on-die decoupling.
        """
        source = f"pwl(0 0 {ramp:.6g} {{vdd}})"
        if package:
            self.add("* supplies through the package, on-die decoupling",
                     f"Vsupply_vdd vdd_board 0 {source}", "Xpackage_vdd vdd_board vdd package_supply",
                     f"Vsupply_vddq vddq_board 0 {source}", "Xpackage_vddq vddq_board vddq package_supply",
                     "Xdecap_vdd0 vdd 0 decap", "Xdecap_vdd1 vdd 0 decap",
                     "Xdecap_vddq0 vddq 0 decap", "Xdecap_vddq1 vddq 0 decap", "Xdecap_vddq2 vddq 0 decap")
            self.save("i(vsupply_vdd)", "i(vsupply_vddq)")
        else:
            self.add(f"Vsupply_vdd vdd 0 {source}", f"Vsupply_vddq vddq 0 {source}")
        self.add(f"Vlevel_high level_high 0 {source}", "Vlevel_low level_low 0 0")

    # static codes

    def level(self, block, value):
        """The net that holds a static code bit of one block.

        Each block's register bits come from one kit buffer for each level: a static bit
        only has to sit at its rail, and a buffer a bit cost a lane deck 370 devices.
        """
        key = (block, int(bool(value)))
        if key not in self.level_nets:
            net = f"{block}_{'high' if value else 'low'}"
            source = "level_high" if value else "level_low"
            self.add(f"Rlevel_{net} {source} {net}_in {LEVEL_OHMS}",
                     f"Xlevel_{net} 0 vdd {net}_in {net} {KIT_BUFFER}")
            self.level_nets[key] = net
        return self.level_nets[key]

    def levels(self, block, bits):
        return [self.level(block, bit) for bit in bits]

    def code(self, block, code, width):
        return " ".join(self.levels(block, bits_of(code, width)))

    # driven inputs

    def buffered_pwl(self, node, points):
        """A logic input that the bench drives: an ideal PWL through a kit buffer."""
        self.drives += 1
        self.add(stimulus.pwl_source(f"B{node}_src", f"{node}_src", points),
                 f"Rdrive{self.drives} {node}_src {node}_in {LEVEL_OHMS}",
                 f"Xdrive{self.drives} 0 vdd {node}_in {node} {KIT_BUFFER}")

    def clock(self, phase, node, first_edge=0.0, period=CLOCK_PERIOD):
        """A bench clock phase through 50 ohm with 20 ps (20-80%) edges, restored by a clock_buffer."""
        ramp = CLOCK_EDGE / 0.6
        delay = first_edge + phase / 360 * period
        width = period / 2 - ramp
        self.add(stimulus.clock_source(f"Bck{phase}", f"ck{phase}_src", 0, "{vdd}", delay, ramp, width, period),
                 f"Rck{phase} ck{phase}_src ck{phase}_pin {CLOCK_OHMS}",
                 f"Xclock_buffer{phase} ck{phase}_pin {node} vdd 0 clock_buffer")

    # blocks

    def delay_line(self, name, source, out, code, cell="delay_line"):
        coarse, fine = code_bits(code)
        ports = " ".join(self.levels(name, coarse + fine))
        self.add(f"X{name} {source} {ports} {out} vdd 0 {cell}")

    # run

    def transient(self, step, stop, table):
        """A transient from zero at a fixed maximum step, writing the saved vectors to `table`.

        The OSDI devices get no truncation-error control, so the maximum step alone sets
        the accuracy.
        """
        vectors = " ".join(self.saved)
        self.add(".control", "set wr_singlescale", "set wr_vecnames", f"save {vectors}",
                 f"tran {step:.3g} {stop:.6g} 0 {step:.3g} uic", f"wrdata {table} {vectors}", ".endc", ".end")
        return self.text()

    def text(self):
        return "\n".join(self.lines) + "\n"
