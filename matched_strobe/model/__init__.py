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


def write_dq_lag_s(blocks):
    """The DQ path's lag from the lane's UI boundary to the DQ pad, as the block runs measure it."""
    if "write_dq_lag_ps" not in blocks:
        raise KeyError("the block figures lack 'write_dq_lag_ps'")
    lag = blocks["write_dq_lag_ps"]
    if isinstance(lag, (bool, str)):
        raise TypeError(f"write_dq_lag_ps must be a number, not {lag!r}")
    lag = prbs.finite_value(lag, "write_dq_lag_ps")
    if lag <= 0:
        raise ValueError(f"write_dq_lag_ps must be positive, not {lag!r}")
    return lag * 1e-12


def write_alignment(blocks):
    """The DQ path's lag of the block runs, the IBIS pin's own lag and the neighbours' shift, in ps."""
    lag, pin = write_dq_lag_s(blocks), write_link(blocks).pin_lag
    return {"dq_lag_ps": lag * 1e12, "pin_lag_ps": pin * 1e12, "neighbour_shift_ps": (pin - lag) * 1e12}


def write_waveform(blocks, bits):
    """The write waveform at the DRAM pad, with the neighbours on the lane's UI boundaries.

    The victim's steps start from the IBIS edge, whose pin crosses pin_lag after the boundary,
    while the lane's DQ pad crosses a whole DQ path (serialiser and driver) after it. The
    neighbours are moved earlier by the difference, so they meet the victim as in the lane.
    """
    bits = prbs.bit_array(bits, "bits")
    lag = write_dq_lag_s(blocks)
    lane = write_link(blocks)
    time, volts = superpose.link_waveform(lane, bits, aggressor_bits(bits.size), aggressor_shift=lane.pin_lag - lag)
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


def eye_centre_ps():
    """The read eye centre at the slicer after the DQS pad crossing of its bit. DQ and DQS share
    the channel's flight, so it trails the crossing by half a UI and the series switch's delay."""
    return (UI / 2 + link.SLICER_INPUT_S) * 1e12


def sampling_delay_ps(blocks, read_slave):
    """DQS pad crossing to the slicers' mean sampling instant at a read slave code, as the logic
    bench's plant takes it: the strobe insertion at code 0 plus the slave's delay above code 0."""
    slave = np.asarray(blocks["slave_delay_ps"], dtype=float)
    if slave.ndim != 1 or slave.size < 2 or not np.all(np.isfinite(slave)):
        raise ValueError("slave_delay_ps must hold finite delays")
    if isinstance(read_slave, bool) or not isinstance(read_slave, (int, np.integer)) or not 0 <= read_slave < slave.size:
        raise ValueError(f"no slave delay for read slave code {read_slave!r}")
    insertion = prbs.finite_value(blocks["strobe_insertion_ps"], "strobe_insertion_ps")
    return insertion + float(slave[read_slave] - slave[0])


def vref_at(blocks, code):
    table = np.asarray(blocks["vref_v"], dtype=float)
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < table.size:
        raise ValueError(f"no Vref level for code {code!r}")
    return float(table[code])


def margin_ui(blocks, read_slave, vref_code, trims):
    """The read timing margin at 1e-12 (an estimate) about the trained sampling point, with what
    it assumes, as a dict.

    Each strobe edge samples the bit two after its own, so the trained instant lies the
    sampling delay less two UI after the bit's DQS pad crossing. Each slicer decides against
    the Vref level plus its offset at its own trim code (trims = rise, fall). Setup is how far
    the instant can move earlier and hold how far later before the statistical eye at that
    threshold reaches 1e-12; each is the worse of the two slicers and of the aligned and
    half-UI-off neighbours, and margin_ui is the smaller of the two. window_ui is the whole
    width at the same thresholds, the margin the instant would have at the window's middle.
    """
    jitter = impairments(blocks)
    lane = read_link(blocks)
    eyes = statistical_eyes(lane, jitter)
    after_pad_s = sampling_delay_ps(blocks, read_slave) * 1e-12 - 2 * UI
    instant = superpose.first_edge_estimate(lane) - link.SLICER_INPUT_S + after_pad_s
    vref = vref_at(blocks, vref_code)
    if len(trims) != 2:
        raise ValueError(f"two trim codes (rise, fall) are needed, not {trims!r}")

    cases = []
    for slicer, trim in zip(("rise", "fall"), trims):
        threshold = vref + slicer_offset_v(blocks, trim)
        for crosstalk, eye in eyes.items():
            found = eye.margins(threshold, instant)
            setup, hold = found if found is not None else (0.0, 0.0)
            cases.append({"slicer": slicer, "crosstalk": crosstalk, "threshold_v": threshold,
                          "setup_ui": setup / UI, "hold_ui": hold / UI, "window_ui": eye.width_ui(threshold),
                          "height_mv": eye.height_v(threshold) * 1e3})
    worst = stateye.worst(cases, key=lambda case: min(case["setup_ui"], case["hold_ui"]))
    setup = min(case["setup_ui"] for case in cases)
    hold = min(case["hold_ui"] for case in cases)
    dcd = float(blocks.get("dcd_ps", DEFAULT_DCD_PS))
    return {"margin_ui": min(setup, hold), "setup_ui": setup, "hold_ui": hold,
            "window_ui": min(case["window_ui"] for case in cases), "height_mv": worst["height_mv"],
            "sampling_offset_ui": (after_pad_s * 1e12 - eye_centre_ps()) / (UI * 1e12),
            "vref_v": vref, "threshold_v": worst["threshold_v"], "slicer": worst["slicer"],
            "crosstalk": worst["crosstalk"], "cases": cases,
            "ber": jitter.ber, "noise_mv": jitter.noise_mv,
            "random_jitter_ps": jitter.random_jitter_ps, "deterministic_jitter_ps": jitter.deterministic_jitter_ps,
            "dll_step_ps": dll_step_ps(blocks), "dcd_ps": dcd,
            "dcd_source": "block runs" if "dcd_ps" in blocks else "the DQS receiver's 2 ps limit",
            "source": f"model, corner {blocks['corner']}, {blocks.get('source', 'block figures of unnamed origin')}",
            "assumptions": ["1 ps rms random jitter on DQ and on DQS, independent",
                            "dual-Dirac jitter of one DLL step plus DCD, peak to peak",
                            "slicer noise 1.5 mV rms, Gaussian",
                            "DQ jitter taken at the sampling instant",
                            "victim pulse from the mean of rising and falling steps",
                            "both slicers sample at the mean strobe insertion",
                            "linear channel, ODT and driver"]}


def plant_eye(blocks):
    """The read eye as the logic bench's plant takes it, from the lane's read PRBS.

    The centre is eye_centre_ps() after the DQS pad crossing. The opening is the eye's own: its
    widest height around its mid level, and the width there.
    """
    bits = prbs.prbs7(128, DQ_SEED)
    lane, time, volts = read_waveform(blocks, bits)
    opening = eye.measure_eye(time, volts, bits, UI, superpose.first_edge_estimate(lane))
    if opening.height_v <= 0:
        raise ValueError(f"the model's read eye at {blocks['corner']} is closed")
    return {"centre_ps": eye_centre_ps(), "width_ps": opening.width_ui * UI * 1e12,
            "low_v": opening.level - opening.height_v / 2, "high_v": opening.level + opening.height_v / 2,
            "best_vref_v": opening.level}
