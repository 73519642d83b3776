"""Write driver from an IBIS file of bench/ibis_gen.py: I-V tables, C_comp and the source edge behind the V-t waveforms."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# the release file of make ibis; the model bench writes and reads its own corner's file
IBIS_FILE = Path(__file__).resolve().parents[2] / "model" / "matched_strobe.ibs"
DRIVER_MODEL = "dq_driver"
# The controller package's impedance, the load that the driver's edge first meets. The V-t
# table nearest it gives the model's edges, because the driver is no linear source.
CHANNEL_OHM = 45.0
ODT_MODEL = "dq_odt"
COLUMNS = ("typ", "min", "max")


class IbisError(ValueError):
    pass


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    volts: np.ndarray
    fixture_ohm: float
    fixture_v: float


@dataclass(frozen=True)
class Driver:
    corner: str
    vdd: float
    pulldown_v: np.ndarray
    pulldown_a: np.ndarray
    pullup_v: np.ndarray
    pullup_a: np.ndarray
    c_comp: float
    odt_c_comp: float
    rising: Waveform
    falling: Waveform

    def pulldown(self, volts):
        """Current into the pin with the pull-down on, at pin voltage `volts`."""
        return np.interp(volts, self.pulldown_v, self.pulldown_a)

    def pullup(self, volts):
        """Current out of the pin with the pull-up on, at pin voltage `volts`."""
        return -np.interp(volts, self.pullup_v, self.pullup_a)

    @property
    def pulldown_ohm(self):
        half = 0.5 * self.vdd
        return float(half / self.pulldown(half))

    @property
    def pullup_ohm(self):
        half = 0.5 * self.vdd
        return float(half / self.pullup(half))

    @property
    def ohm(self):
        return 0.5 * (self.pulldown_ohm + self.pullup_ohm)

    def low_level(self, load_ohm):
        """Pin voltage with the pull-down on against load_ohm to VDDQ: the root of
        I_pd(V) = (VDDQ - V) / load_ohm, found by bisection on the monotonic difference."""
        low, high = 0.0, self.vdd
        for _ in range(60):
            middle = 0.5 * (low + high)
            if self.pulldown(middle) > (self.vdd - middle) / load_ohm:
                high = middle
            else:
                low = middle
        return 0.5 * (low + high)

    def source_edge(self, which, memory=None):
        """Open-circuit source edge behind the pin, normalised from 0 to 1, on the waveform's own time
        points. At the pin (E - V) / R = C_comp dV/dt + (V - V_fixture) / R_fixture, so
        E = V + R (C_comp dV/dt + (V - V_fixture) / R_fixture), with R the driver's own resistance.
        With `memory`, the edge is the one that follows the previous edge by one UI."""
        settled = self.rising if which == "rising" else self.falling
        reference = self.source(settled)
        span = reference[-1] - reference[0]
        if abs(span) < 0.1 * self.vdd:
            raise IbisError(f"the {which} waveform swings only {span:.3g} V")
        if memory is None:
            return settled.time, (reference - reference[0]) / span

        # An edge one UI after the last does not start from its settled level: at its boundary the
        # isolated bit still holds part of the previous edge. It is scaled on the settled edge's
        # levels so that this offset stays in the step rather than being taken as its zero.
        wave = after_one(settled, which, memory)
        return wave.time, (self.source(wave) - reference[0]) / span

    def source(self, wave):
        """The source voltage behind the pin for one V-t table."""
        slope = np.gradient(wave.volts, wave.time)
        return wave.volts + self.ohm * (self.c_comp * slope + (wave.volts - wave.fixture_v) / wave.fixture_ohm)


def half_crossing(time, step):
    above = np.flatnonzero(np.asarray(step) >= 0.5)
    if above.size == 0 or above[0] == 0:
        raise IbisError("the step never crosses half its swing from below")
    k = above[0]
    return float(time[k - 1] + (0.5 - step[k - 1]) * (time[k] - time[k - 1]) / (step[k] - step[k - 1]))


def after_one(wave, which, memory):
    """The IBIS pin waveform of an edge one UI after the previous one: the settled IBIS edge plus
    what the block run's edge after one UI adds to its own settled edge. The block run's steps are
    aligned to the IBIS edge at their half-swing crossings, so only the difference moves."""
    direction = "rise" if which == "rising" else "fall"
    grid = np.asarray(memory["time_ps"], dtype=float) * 1e-12
    settled = np.asarray(memory[f"{direction}_settled"], dtype=float)
    later = np.asarray(memory[f"{direction}_after_one"], dtype=float)
    if not (grid.size == settled.size == later.size) or grid.size < 3:
        raise IbisError("the driver memory steps and their time grid differ in length")
    swing = wave.volts[-1] - wave.volts[0]
    normalised = (wave.volts - wave.volts[0]) / swing
    shift = half_crossing(wave.time, normalised) - half_crossing(grid, settled)
    extra = np.interp(wave.time - shift, grid, later - settled, left=0.0, right=0.0)
    return Waveform(wave.time, wave.volts + swing * extra, wave.fixture_ohm, wave.fixture_v)


def number(text):
    """An IBIS number, with its scale suffix (the parser's own rule)."""
    from pyibisami.ibis.parser import number as parse_number

    try:
        return float(parse_number.parse_strict(text))
    except Exception as error:
        raise IbisError(f"not an IBIS number: {text!r}") from error


def model_block(text, name):
    match = re.search(rf"(?ims)^\[Model\]\s+{re.escape(name)}\s*$(.*?)(?=^\[Model\]|^\[End\])", text)
    if not match:
        raise IbisError(f"no [Model] {name}")
    return match[1]


def waveform_table(block, keyword, column, fixture_ohm=None):
    """The V-t table of one [Rising Waveform] or [Falling Waveform], the one whose fixture is
    nearest fixture_ohm where there are several. pyibisami's parser skips these keywords, so they
    are read here, with its number rule."""
    tables = [waveform_rows(match, keyword, column)
              for match in re.findall(rf"(?ims)^\[{keyword}\]\s*$(.*?)(?=^\[)", block + "\n[")]
    if not tables:
        raise IbisError(f"no [{keyword}]")
    if fixture_ohm is None:
        return tables[0]
    return min(tables, key=lambda table: abs(table.fixture_ohm - fixture_ohm))


def waveform_rows(text, keyword, column):
    settings, rows = {}, []
    for line in text.splitlines():
        line = line.split("|", 1)[0].strip()
        if not line:
            continue
        if "=" in line:
            key, value = (part.strip() for part in line.split("=", 1))
            settings[key.lower()] = number(value)
            continue
        fields = line.split()
        if len(fields) != 4:
            raise IbisError(f"[{keyword}] row {line!r} does not hold time and three voltages")
        if fields[1 + column].upper() == "NA":
            raise IbisError(f"[{keyword}] has no value in column {COLUMNS[column]}")
        rows.append([number(field) if field.upper() != "NA" else np.nan for field in fields])
    if len(rows) < 2:
        raise IbisError(f"[{keyword}] holds {len(rows)} rows")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) <= 0):
        raise IbisError(f"[{keyword}] times do not increase")
    fixture_key = {0: "v_fixture", 1: "v_fixture_min", 2: "v_fixture_max"}[column]
    if "r_fixture" not in settings or fixture_key not in settings:
        raise IbisError(f"[{keyword}] lacks R_fixture or {fixture_key}")
    return Waveform(table[:, 0], table[:, 1 + column], settings["r_fixture"], settings[fixture_key])


def curve(model, keyword, column):
    curves = model.iv_data.curves if model.iv_data else {}
    if keyword not in curves:
        raise IbisError(f"no [{keyword}] table")
    table = curves[keyword]
    currents = (table.i_typ, table.i_min, table.i_max)[column]
    return np.asarray(table.v, dtype=float), np.asarray(currents, dtype=float)


def corner_columns(text):
    """{corner: column index} from the file's 'Corners by column: typ tt, min ss, max ff' note."""
    found = re.findall(r"(?m)^Corners by column:(.*)$", text)
    if len(found) != 1:
        raise IbisError(f"{len(found)} 'Corners by column' notes, one expected")
    columns = {}
    for item in found[0].split(","):
        words = item.split()
        if len(words) != 2 or words[0] not in COLUMNS or words[1] in columns:
            raise IbisError(f"garbled 'Corners by column' note: {found[0].strip()!r}")
        columns[words[1]] = COLUMNS.index(words[0])
    return columns


def read_driver(corner, path=IBIS_FILE):
    """The write driver at one corner, read through pyibisami's IBIS parser from the column that the
    file's own note gives that corner."""
    from pyibisami.ibis.parser import parse_ibis_file

    text = Path(path).read_text()
    columns = corner_columns(text)
    if corner not in columns:
        raise IbisError(f"{path} holds no column for corner {corner!r} (it holds {', '.join(columns)})")
    column = columns[corner]
    status, parsed = parse_ibis_file(text)
    if status != "Success!":
        raise IbisError(f"{path}: {status}")
    models = parsed["models"]
    for name in (DRIVER_MODEL, ODT_MODEL):
        if name not in models:
            raise IbisError(f"{path}: no [Model] {name}")
    driver, odt = models[DRIVER_MODEL], models[ODT_MODEL]
    vdd = driver.vrange[column]

    # Each pull table holds its own current only, so the clamp current is added back.
    down_v, down_a = curve(driver, "pulldown", column)
    clamp_v, clamp_a = curve(driver, "gnd_clamp", column)
    down_a = down_a + np.interp(down_v, clamp_v, clamp_a)
    up_v, up_a = curve(driver, "pullup", column)
    pin_v = vdd - up_v
    up_a = up_a + np.interp(pin_v, clamp_v, clamp_a)
    order = np.argsort(pin_v)

    block = model_block(text, DRIVER_MODEL)
    return Driver(corner=corner, vdd=float(vdd), pulldown_v=down_v, pulldown_a=down_a,
                  pullup_v=pin_v[order], pullup_a=up_a[order],
                  c_comp=float(driver.ccomp[column]), odt_c_comp=float(odt.ccomp[column]),
                  rising=waveform_table(block, "Rising Waveform", column, CHANNEL_OHM),
                  falling=waveform_table(block, "Falling Waveform", column, CHANNEL_OHM))
