"""Channel S-parameters as vector fits with the line delay taken out, and their terminated responses."""

from dataclasses import dataclass

import numpy as np

PORT_OHM = 40.0


@dataclass
class FittedNetwork:
    """S(f) = fit(f) exp(-j 2 pi f delay), one delay a port pair, every S on PORT_OHM ports."""

    fit: object
    delay: np.ndarray
    frequency: np.ndarray
    measured: np.ndarray
    rms_error: float

    @property
    def ports(self):
        return self.delay.shape[0]

    def s(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        result = np.empty((frequency.size, self.ports, self.ports), dtype=complex)
        for i in range(self.ports):
            for j in range(self.ports):
                result[:, i, j] = self.fit.get_model_response(i, j, frequency)
        return result * np.exp(-2j * np.pi * frequency[:, None, None] * self.delay[None, :, :])


def phase_delay(frequency, response, at):
    """Phase delay of a response at one frequency, from the phase unwrapped from the lowest one."""
    phase = np.unwrap(np.angle(response))
    return float(-np.interp(at, frequency, phase) / (2 * np.pi * at))


def port_delays(frequency, s, far_ends):
    """Delay to take out of every S entry: the through delay at the top of the band where the two
    ports sit at opposite ends, none where they share an end. The top of the band has the shortest
    delay of the dispersive ladder, so what is left stays causal."""
    through = min(phase_delay(frequency, s[:, j, i], frequency[-1])
                  for i in range(s.shape[1]) for j in range(s.shape[1]) if far_ends[i] and not far_ends[j])
    if not through > 0:
        raise ValueError(f"the through delay came out at {through:.4g} s")
    opposite = np.not_equal.outer(np.asarray(far_ends), np.asarray(far_ends))
    return np.where(opposite, 0.98 * through, 0.0)


def fit_network(frequency, s, far_ends, poles=30, stride=4, tolerance=0.01):
    """Vector fit of an S-matrix [frequency, i, j] with the delay between opposite ends taken out.

    We fit every `stride`-th point with a fixed pole count, because skrf's auto_fit took ten minutes
    on the 6-port, and then check the fit at every measured point. A fit that misses any point by
    more than `tolerance` raises.
    """
    import skrf
    from skrf.vectorFitting import VectorFitting

    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[0] != frequency.size or s.shape[1] != s.shape[2]:
        raise ValueError(f"S of shape {s.shape} does not fit {frequency.size} frequencies")
    if not np.all(np.isfinite(s)):
        raise ValueError("S holds NaN or infinite values")
    delay = port_delays(frequency, s, far_ends)
    residual = s * np.exp(2j * np.pi * frequency[:, None, None] * delay[None, :, :])

    sampled = slice(None, None, stride)
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency[sampled], unit="hz"),
                           s=residual[sampled], z0=PORT_OHM)
    fit = VectorFitting(network)
    fit.vector_fit(n_poles_real=2, n_poles_cmplx=poles)
    fitted = FittedNetwork(fit=fit, delay=delay, frequency=frequency, measured=s, rms_error=0.0)
    error = np.abs(fitted.s(frequency) - s)
    fitted.rms_error = float(np.sqrt(np.mean(error ** 2)))
    if error.max() > tolerance:
        raise ValueError(f"the vector fit misses the measured S by up to {error.max():.3g}")
    return fitted


# terminated network

def reflection(impedance):
    return (impedance - PORT_OHM) / (impedance + PORT_OHM)


def terminated_transfer(s, impedances, driven, observed):
    """Voltage at port `observed` for a 1 V Thevenin source at port `driven`, every port k ending
    in impedances[k] (an array over frequency), from S on PORT_OHM ports.

    With voltage waves a = (V + Z0 I)/2 and b = (V - Z0 I)/2, a port ending in E behind Z has
    a = G b + E Z0 / (Z + Z0), so b = (1 - S G)^-1 S e and V = a + b.
    """
    count = s.shape[0]
    ports = s.shape[1]
    if len(impedances) != ports:
        raise ValueError(f"{len(impedances)} terminations for {ports} ports")
    gamma = np.zeros((count, ports, ports), dtype=complex)
    source = np.zeros((count, ports), dtype=complex)
    for k, impedance in enumerate(impedances):
        impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), (count,))
        gamma[:, k, k] = reflection(impedance)
        if k == driven:
            source[:, k] = PORT_OHM / (impedance + PORT_OHM)
    identity = np.eye(ports)[None, :, :]
    outgoing = np.linalg.solve(identity - s @ gamma, (s @ source[:, :, None]))[:, :, 0]
    incoming = np.einsum("fkk,fk->fk", gamma, outgoing) + source
    return incoming[:, observed] + outgoing[:, observed]


def parallel(*impedances):
    return 1.0 / sum(1.0 / np.asarray(z, dtype=complex) for z in impedances)


def capacitor(frequency, farads):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    with np.errstate(divide="ignore"):
        return np.where(omega > 0, 1.0 / (1j * omega * farads + 1e-300), 1e12 + 0j)


# time responses

@dataclass(frozen=True)
class Grid:
    """Time and frequency grids of one periodic transform: n samples of dt."""

    dt: float
    n: int

    @property
    def time(self):
        return np.arange(self.n) * self.dt

    @property
    def frequency(self):
        return np.fft.rfftfreq(self.n, self.dt)


def band_limit(frequency, stop, taper=0.2):
    """Raised-cosine roll-off over the last `taper` of the band, zero above `stop`. The .ac data
    end at `stop`, so nothing of the channel is known above it."""
    start = stop * (1 - taper)
    window = np.ones_like(frequency)
    rolling = (frequency > start) & (frequency < stop)
    window[rolling] = 0.5 * (1 + np.cos(np.pi * (frequency[rolling] - start) / (stop - start)))
    window[frequency >= stop] = 0.0
    return window


def response(grid, transfer, excitation):
    """Response to a sampled excitation (volts on grid.time) of a transfer function sampled on
    grid.frequency. Both are periodic in grid.n samples, so the excitation must be settled at both
    ends of the window."""
    excitation = np.asarray(excitation, dtype=float)
    if excitation.shape != (grid.n,):
        raise ValueError(f"excitation has {excitation.shape} samples, the grid {grid.n}")
    steps = np.diff(excitation, prepend=excitation[0])
    return excitation[0] * transfer[0].real + np.cumsum(np.fft.irfft(transfer * np.fft.rfft(steps), grid.n))


def ramp(time, start, full, rising=True):
    """A linear edge from 0 to 1 (or 1 to 0) that starts at `start` and lasts `full` seconds."""
    edge = np.clip((np.asarray(time) - start) / full, 0.0, 1.0)
    return edge if rising else 1.0 - edge


def pulse_from_step(time, step, ui):
    """Single-bit response p(t) = s(t) - s(t - ui) of a step response on a uniform time grid."""
    return step - np.interp(time - ui, time, step, left=step[0])
