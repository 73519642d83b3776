"""Insertion loss, crosstalk and delay of the bench channel from one ngspice .ac run."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from matched_strobe import spice  # noqa: E402

PORT_OHM = 40
REPORT_HZ = 4e9
STOP_HZ = 20e9
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

# Three copies of the channel share the sweep: DQS line alone, DQ driven with its
# neighbours terminated, and neighbour a1 driven from the controller end with DQ quiet.
# Every port is 40 ohm, so S21 = 2 v(port) for a 1 V source.
DECK = """channel insertion loss and crosstalk between {port} ohm ports
.include {channel}

* DQS line
Vsingle single_src 0 dc 0 ac 1
Rsingle_src single_src single_near {port}
Xsingle single_near single_far channel_single
Rsingle_far single_far 0 {port}

* DQ line, neighbours terminated
Vthrough through_src 0 dc 0 ac 1
Rthrough_src through_src through_near {port}
Xthrough through_near through_far through_near_a1 through_far_a1 through_near_a2 through_far_a2 channel_dq
Rthrough_far through_far 0 {port}
Rthrough_near_a1 through_near_a1 0 {port}
Rthrough_far_a1 through_far_a1 0 {port}
Rthrough_near_a2 through_near_a2 0 {port}
Rthrough_far_a2 through_far_a2 0 {port}

* neighbour a1 driven
Vcouple couple_src 0 dc 0 ac 1
Rcouple_src couple_src couple_near_a1 {port}
Xcouple couple_near couple_far couple_near_a1 couple_far_a1 couple_near_a2 couple_far_a2 channel_dq
Rcouple_near couple_near 0 {port}
Rcouple_far couple_far 0 {port}
Rcouple_far_a1 couple_far_a1 0 {port}
Rcouple_near_a2 couple_near_a2 0 {port}
Rcouple_far_a2 couple_far_a2 0 {port}

.control
set wr_singlescale
set wr_vecnames
ac lin 1000 20meg {stop}
let single = 2*v(single_far)
let through = 2*v(through_far)
let next = 2*v(couple_near)
let fext = 2*v(couple_far)
let single_re = real(single)
let single_im = imag(single)
let through_re = real(through)
let through_im = imag(through)
let next_re = real(next)
let next_im = imag(next)
let fext_re = real(fext)
let fext_im = imag(fext)
wrdata channel_ac.txt single_re single_im through_re through_im next_re next_im fext_re fext_im
.endc
.end
"""


def simulate(folder):
    deck = DECK.format(port=PORT_OHM, channel=ROOT / "bench" / "channel.sp", stop=f"{STOP_HZ:g}")
    spice.run(deck, folder, "channel_ac")
    table = spice.read_table(Path(folder) / "channel_ac.txt", stop=STOP_HZ)
    frequency = table["frequency"]
    responses = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"]
                 for name in ("single", "through", "next", "fext")}
    return frequency, responses


def loss_db(response):
    return -20 * np.log10(np.abs(response))


def at(frequency, values, target):
    return float(np.interp(target, frequency, values))


def phase_delay(frequency, response, target):
    # The sweep starts at 20 MHz with 20 MHz steps, well under half a turn a step
    # for 650 ps, so the unwrapped phase is the true one.
    phase = np.unwrap(np.angle(response))
    return -at(frequency, phase, target) / (2 * np.pi * target)


def plot(frequency, responses, path):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6, 4), dpi=100)
    gigahertz = frequency / 1e9
    axes.plot(gigahertz, -loss_db(responses["through"]), label="DQ insertion (S21)")
    axes.plot(gigahertz, -loss_db(responses["next"]), label="NEXT, one neighbour")
    axes.plot(gigahertz, -loss_db(responses["fext"]), label="FEXT, one neighbour")
    axes.axvline(REPORT_HZ / 1e9, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlim(0, STOP_HZ / 1e9)
    axes.set_ylim(-60, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel(f"magnitude, {PORT_OHM} ohm ports (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments):
    folder = Path(arguments[0]) if arguments else ROOT / "build" / "channel"
    try:
        frequency, responses = simulate(folder)
    except (spice.SimulationError, OSError) as error:
        print(f"channel: {error}", file=sys.stderr)
        return 1

    figures = {
        "channel_loss_db": at(frequency, loss_db(responses["through"]), REPORT_HZ),
        "channel_single_loss_db": at(frequency, loss_db(responses["single"]), REPORT_HZ),
        "channel_next_db": at(frequency, loss_db(responses["next"]), REPORT_HZ),
        "channel_fext_db": at(frequency, loss_db(responses["fext"]), REPORT_HZ),
        "channel_delay_ps": phase_delay(frequency, responses["through"], REPORT_HZ) * 1e12,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")

    plot(frequency, responses, PLOT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
