"""Statistical-eye model of the DQ lane, built from the channel fit, the IBIS driver and a corner's block figures."""

import json
import os
from pathlib import Path

import numpy as np

from matched_strobe.measure import eye, prbs
from matched_strobe.model import channel, driver, link, stateye, superpose

UI = link.UI
DQ_SEED = 0x5A
AGGRESSOR_SEEDS = (0x33, 0x4C)
DQ_JITTER_SEED = 11
JITTER_RMS = 1e-12
BENCH_JITTER_PS = 1.0
SLICER_NOISE_MV = 1.5
# Both POD receivers decide near 0.7 VDDQ, between the 0.4 VDDQ low and VDDQ.
POD_REFERENCE = 0.7
# The DQS receiver's DCD limit stands in where the block runs give no DCD of their own.
DEFAULT_DCD_PS = 2.0

_network = {}
_read_waveforms = {}


def network(folder=None):
    """The DQ channel's vector fit, from this process's own .ac run. Each process runs it once."""
    if "dq" not in _network:
        from bench import model_channel

        folder = Path(folder or os.environ.get("SIGNOFF_DIR", "build/model")) / "channel"
        frequency, s_dq, _ = model_channel.simulate(folder)
        far_ends = [port.startswith("far") for port in model_channel.DQ_PORTS]
        _network["dq"] = channel.fit_network(frequency, s_dq, far_ends)
    return _network["dq"]


PORT_PAIRS = {"through": (link.FAR, link.NEAR),
              "fext_a1": (link.FAR, link.NEAR_A1), "next_a1": (link.NEAR, link.NEAR_A1),
              "fext_a2": (link.FAR, link.NEAR_A2), "next_a2": (link.NEAR, link.NEAR_A2)}


def channel_pulses(fitted, measured=False):
    """Pulse responses between 40 ohm ports for a 1 V, one-UI pulse with the bench's 30 ps edges,
    as {name: volts on link.GRID}, from the fit or, with measured=True, from the inverse FFT of
    the .ac samples themselves."""
    grid = link.GRID
    frequency = grid.frequency
    band = channel.band_limit(frequency, link.BAND_HZ)
    s = np.zeros((frequency.size,) + fitted.delay.shape, dtype=complex)
    if measured:
        bins = np.rint(fitted.frequency / frequency[1]).astype(int)
        if not np.allclose(bins * frequency[1], fitted.frequency):
            raise ValueError("the .ac frequencies do not sit on the response grid")
        s[bins] = fitted.measured
        s[0] = fitted.measured[0]
    else:
        inside = frequency < link.BAND_HZ
        s[inside] = fitted.s(frequency[inside])
    edge = channel.ramp(grid.time, link.EDGE_AT - link.BENCH_RAMP / 2, link.BENCH_RAMP)
    return {name: channel.pulse_from_step(grid.time, channel.response(grid, s[:, i, j] * band, edge), UI)
            for name, (i, j) in PORT_PAIRS.items()}


def load_blocks(path):
    """The block figures of one corner from a blocks.json file."""
    blocks = json.loads(Path(path).read_text())
    check_blocks(blocks)
    return blocks


def check_blocks(blocks):
    for key in ("corner", "vdd", "zq_pu_ohm", "zq_pd_ohm", "odt_ohm", "vref_v", "line_delay_ps"):
        if key not in blocks:
            raise KeyError(f"the block figures lack {key!r}")
    if not 0.5 < float(blocks["vdd"]) < 1.0:
        raise ValueError(f"vdd {blocks['vdd']!r} is not a supply of this design")
    for key, size in (("zq_pu_ohm", 64), ("zq_pd_ohm", 64), ("odt_ohm", 64), ("vref_v", 64), ("line_delay_ps", 753)):
        values = np.asarray(blocks[key], dtype=float)
        if values.shape != (size,) or not np.all(np.isfinite(values)):
            raise ValueError(f"{key} must hold {size} finite numbers")


def odt_ohm(blocks):
    code = link.zq_code(blocks["zq_pu_ohm"], blocks.get("zq_pu_code"))
    return float(blocks["odt_ohm"][code]) / link.ODT_SEGMENTS


def ibis_driver(blocks):
    """The write driver from the corner's own IBIS file where the block runs wrote one ("ibis_file"),
    else from the release file of make ibis."""
    return driver.read_driver(blocks["corner"], blocks.get("ibis_file", driver.IBIS_FILE))


def write_link(blocks):
    check_blocks(blocks)
    return link.write_link(network(), ibis_driver(blocks), float(blocks["vdd"]), blocks.get("driver_memory"))


def read_link(blocks):
    check_blocks(blocks)
    receiver = ibis_driver(blocks).odt_c_comp
    return link.read_link(network(), float(blocks["vdd"]), odt_ohm(blocks), receiver)


def aggressor_bits(count):
    return [prbs.prbs7(count + 8, seed) for seed in AGGRESSOR_SEEDS]


def dq_jitter(count):
    """The read bench's DQ edge jitter, one draw a boundary as its stimulus makes it."""
    return np.random.default_rng(DQ_JITTER_SEED).normal(0.0, JITTER_RMS, count + 1)


def write_waveform(blocks, bits):
    bits = prbs.bit_array(bits, "bits")
    lane = write_link(blocks)
    time, volts = superpose.link_waveform(lane, bits, aggressor_bits(bits.size))
    return lane, time, volts


def read_waveform(blocks, bits):
    bits = prbs.bit_array(bits, "bits")
    lane = read_link(blocks)
    time, volts = superpose.link_waveform(lane, bits, aggressor_bits(bits.size), jitter=dq_jitter(bits.size))
    return lane, time, volts


def write_eye(blocks, bits):
    """(height_v, width_ui) of the write eye at the DRAM pad for `bits`, width at 0.7 VDDQ."""
    lane, time, volts = write_waveform(blocks, bits)
    opening, width = superpose.threshold_eye(time, volts, bits, UI, superpose.first_edge_estimate(lane),
                                             POD_REFERENCE * float(blocks["vdd"]))
    return opening.height_v, width


def read_eye(blocks, bits, vref_v):
    """(height_v, width_ui) of the read eye at the slicer input for `bits`, width at vref_v."""
    lane, time, volts = read_waveform(blocks, bits)
    opening, width = superpose.threshold_eye(time, volts, bits, UI, superpose.first_edge_estimate(lane), vref_v)
    return opening.height_v, width


def _read_reference(blocks):
    """Waveform and eye centre of the lane's read PRBS, kept for this process, one per corner."""
    key = json.dumps([blocks["corner"], float(blocks["vdd"]), odt_ohm(blocks), str(blocks.get("ibis_file", ""))])
    if key not in _read_waveforms:
        bits = prbs.prbs7(128, DQ_SEED)
        lane, time, volts = read_waveform(blocks, bits)
        centre = superpose.threshold_eye(time, volts, bits, UI, superpose.first_edge_estimate(lane),
                                         POD_REFERENCE * float(blocks["vdd"]))[0].centre
        _read_waveforms[key] = (bits, time, volts, centre)
    return _read_waveforms[key]


def slicer_offset_v(blocks, trim_code=None):
    """Input-referred slicer offset: the trim table at a signed trim code, else the untrimmed offset."""
    if trim_code is None:
        return float(blocks.get("slicer_offset_mv", 0.0)) * 1e-3
    table = np.asarray(blocks["trim_mv"], dtype=float)
    if table.shape != (31,) or not -15 <= trim_code <= 15:
        raise ValueError(f"no trim offset for code {trim_code!r}")
    return float(table[trim_code + 15]) * 1e-3


def read_pass(blocks, vref_v, sample_offset_ps, trim_code=None):
    """Whether the read slicer decides every inner bit of the lane's read PRBS right, sampling
    sample_offset_ps from the eye centre against vref_v plus its own offset."""
    vref_v = prbs.finite_value(vref_v, "vref_v")
    sample_offset_ps = prbs.finite_value(sample_offset_ps, "sample_offset_ps")
    bits, time, volts, centre = _read_reference(blocks)
    instants = centre + sample_offset_ps * 1e-12 + UI * np.arange(bits.size)
    threshold = vref_v + slicer_offset_v(blocks, trim_code)
    decisions = prbs.sample(time, volts, instants, threshold)
    return bool(np.array_equal(decisions[1:-1], bits[1:-1]))


def dll_step_ps(blocks):
    """Largest delay step between adjacent codes of the delay line, measured where the block runs give it."""
    if "fine_step_ps" in blocks:
        return prbs.finite_value(blocks["fine_step_ps"], "fine_step_ps")
    return float(np.max(np.abs(np.diff(np.asarray(blocks["line_delay_ps"], dtype=float)))))


def impairments(blocks):
    dcd = float(blocks.get("dcd_ps", DEFAULT_DCD_PS))
    return stateye.Impairments(noise_mv=SLICER_NOISE_MV, random_jitter_ps=float(np.hypot(BENCH_JITTER_PS, BENCH_JITTER_PS)),
                               deterministic_jitter_ps=dll_step_ps(blocks) + dcd)


def statistical_eyes(lane, jitter):
    """Statistical eyes of a link with its neighbours aligned and half a UI off, as {name: eye}."""
    time, pulse = lane.time, lane.pulse()
    crosstalk = lane.crosstalk_pulses()
    return {name: stateye.statistical_eye(time, pulse, lane.low, crosstalk, jitter, shift)
            for name, shift in (("aligned", 0.0), ("half UI off", 0.5 * UI))}


def summary(eyes, threshold):
    """Width, height and alignment of the worse of the eyes at `threshold`."""
    name, eye = stateye.worst(eyes.items(), key=lambda item: item[1].width_ui(threshold))
    return {"crosstalk": name, "width_ui": eye.width_ui(threshold), "height_mv": eye.height_v(threshold) * 1e3,
            "threshold_v": threshold}


def statistical_write(blocks):
    lane = write_link(blocks)
    return summary(statistical_eyes(lane, impairments(blocks)), lane.threshold)


def statistical_read(blocks, vref_v=None):
    lane = read_link(blocks)
    eyes = statistical_eyes(lane, impairments(blocks))
    if vref_v is None:
        vref_v = nearest_vref(blocks, eyes["aligned"].best_threshold())
    return summary(eyes, vref_v)


def nearest_vref(blocks, volts):
    table = np.asarray(blocks["vref_v"], dtype=float)
    return float(table[np.argmin(np.abs(table - volts))])


def margin_ui(blocks):
    """The read timing margin at 1e-12 (an estimate) with what it assumes, as a dict.

    The margin is the width of the statistical read eye at the Vref code nearest the middle of its
    vertical opening, with the worse of the aligned and half-UI-off neighbours.
    """
    jitter = impairments(blocks)
    result = statistical_read(blocks)
    dcd = float(blocks.get("dcd_ps", DEFAULT_DCD_PS))
    return {"margin_ui": result["width_ui"], "height_mv": result["height_mv"], "vref_v": result["threshold_v"],
            "crosstalk": result["crosstalk"], "ber": jitter.ber, "noise_mv": jitter.noise_mv,
            "random_jitter_ps": jitter.random_jitter_ps, "deterministic_jitter_ps": jitter.deterministic_jitter_ps,
            "dll_step_ps": dll_step_ps(blocks), "dcd_ps": dcd,
            "dcd_source": "block runs" if "dcd_ps" in blocks else "the DQS receiver's 2 ps limit",
            "source": f"model, corner {blocks['corner']}, {blocks.get('source', 'block figures of unnamed origin')}",
            "assumptions": ["1 ps rms random jitter on DQ and on DQS, independent",
                            "dual-Dirac jitter of one DLL step plus DCD, peak to peak",
                            "slicer noise 1.5 mV rms, Gaussian",
                            "DQ jitter taken at the sampling instant",
                            "victim pulse from the mean of rising and falling steps",
                            "linear channel, ODT and driver"]}


def plant_eye(blocks):
    """The read eye as the logic bench's plant takes it, from the lane's read PRBS.

    DQ and DQS share the channel's flight, so the eye centre at the slicer trails the DQS pad
    crossing by half a UI and the series switch's delay. The opening is the eye's own: its
    widest height around its mid level, and the width there.
    """
    bits = prbs.prbs7(128, DQ_SEED)
    lane, time, volts = read_waveform(blocks, bits)
    opening = eye.measure_eye(time, volts, bits, UI, superpose.first_edge_estimate(lane))
    if opening.height_v <= 0:
        raise ValueError(f"the model's read eye at {blocks['corner']} is closed")
    return {"centre_ps": (UI / 2 + link.SLICER_INPUT_S) * 1e12, "width_ps": opening.width_ui * UI * 1e12,
            "low_v": opening.level - opening.height_v / 2, "high_v": opening.level + opening.height_v / 2,
            "best_vref_v": opening.level}
