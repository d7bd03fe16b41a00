import itertools
import math

import numpy as np

from analysis import measure

from .filter import A, B, ECHO, V, Z, Filter
from .parameters import HARMONICS

# samples over one period, enough that the products of the curves fold back far above the 9th harmonic
SAMPLES = 256
# periods of the record that thd_percent hands to measure.thd_percent, as the frontend bench measures
PERIODS = 6
# a swing may pass the end of a table by this fraction of its step, as rounding does
EDGE = 1e-6


class DistortionError(ValueError):
    pass


def lagrange_weights(t):
    """Weights of the four grid points at -1, 0, 1 and 2 for a cubic through them, at t steps from point 0."""
    return np.stack([-t * (t - 1) * (t - 2) / 6, (t + 1) * (t - 1) * (t - 2) / 2,
                     -(t + 1) * t * (t - 2) / 2, (t + 1) * t * (t - 1) / 6], axis=-1)


class Table:
    """A port current on a regular grid of port voltages, read between points by cubics through four a side."""

    def __init__(self, axes, values, name="table"):
        self.name = name
        self.axes = [np.asarray(axis, dtype=float) for axis in axes]
        self.values = np.asarray(values, dtype=float)
        if self.values.shape != tuple(axis.size for axis in self.axes):
            raise DistortionError(f"{name}: values of shape {self.values.shape} on axes of "
                                  f"{[axis.size for axis in self.axes]} points")
        for axis in self.axes:
            steps = np.diff(axis)
            if axis.size < 4 or not steps[0] > 0 or not np.allclose(steps, steps[0], rtol=1e-6, atol=0):
                raise DistortionError(f"{name}: an axis needs at least 4 evenly rising points")
        if not np.all(np.isfinite(self.values)):
            raise DistortionError(f"{name}: holds a nan or an infinity")

    def __call__(self, *voltages):
        if len(voltages) != len(self.axes):
            raise DistortionError(f"{self.name}: {len(voltages)} voltages for {len(self.axes)} axes")
        voltages = np.broadcast_arrays(*[np.asarray(v, dtype=float) for v in voltages])
        corners, weights = [], []
        for axis, v in zip(self.axes, voltages):
            step = axis[1] - axis[0]
            position = (v - axis[0]) / step
            if np.any(position < -EDGE) or np.any(position > axis.size - 1 + EDGE):
                raise DistortionError(f"{self.name}: a swing from {v.min():.4g} to {v.max():.4g} V leaves the "
                                      f"curve's {axis[0]:.4g} to {axis[-1]:.4g} V")
            first = np.clip(np.floor(position).astype(int), 1, axis.size - 3)
            corners.append(first - 1)
            weights.append(lagrange_weights(position - first))
        result = np.zeros(voltages[0].shape)
        for offsets in itertools.product(range(4), repeat=len(self.axes)):
            index = tuple(corner + offset for corner, offset in zip(corners, offsets))
            weight = np.prod([w[..., offset] for w, offset in zip(weights, offsets)], axis=0)
            result += weight * self.values[index]
        return result

    def slope(self, axis, at=None, step=1e-5):
        """Derivative along one axis, by a central difference, at zero on every axis by default."""
        at = np.zeros(len(self.axes)) if at is None else np.asarray(at, dtype=float)
        high, low = at.copy(), at.copy()
        high[axis] += step
        low[axis] -= step
        return float((self(*high) - self(*low)) / (2 * step))


class CoreCurves:
    """The core's currents into A, B, Z and vcm as a curve against bp plus a surface against A and B.

    The port voltages count from vcm. Each set was run with the other ports held at vcm, so the two hold the
    operating point's current twice, and nothing in bp together with A or B. The curves against bp are mostly
    the ota's outputs, and the surface mostly the dvcc's Z output."""

    PARTS = ("bp", "a_b")
    NODES = (A, B, Z, V)

    def __init__(self, against_bp, against_a_b):
        if len(against_bp) != len(self.NODES) or len(against_a_b) != len(self.NODES):
            raise DistortionError("needs a curve and a surface for each of A, B, Z and vcm")
        self.against_bp = against_bp
        self.against_a_b = against_a_b
        self.level = np.array([(curve(0.0), surface(0.0, 0.0)) for curve, surface in
                               zip(against_bp, against_a_b)])
        # linear part at the operating point, by column the port voltage A, B or Z that it follows
        self.conductance = np.array([[surface.slope(0), surface.slope(1), curve.slope(0)]
                                     for curve, surface in zip(against_bp, against_a_b)])

    def residual(self, v, parts=PARTS):
        """Currents into A, B, Z and vcm beyond the operating point and its linear part, for the node voltages
        v against ground (4, n)."""
        v = np.asarray(v, dtype=float)
        ports = v[[A, B, Z]] - v[V]
        current = np.zeros_like(v)
        if "bp" in parts:
            current += np.array([curve(ports[2]) - level for curve, level in zip(self.against_bp, self.level[:, 0])])
            current -= np.outer(self.conductance[:, 2], ports[2])
        if "a_b" in parts:
            current += np.array([surface(ports[0], ports[1]) - level for surface, level in
                                 zip(self.against_a_b, self.level[:, 1])])
            current -= self.conductance[:, :2] @ ports[:2]
        return current


# harmonics and records
def waveform(phasors, samples=SAMPLES, periods=1):
    """v(t) = Re sum_k V_k exp(j k w t) at each node, for phasors V of shape (harmonics, nodes)."""
    n = np.arange(1, phasors.shape[0] + 1)
    angle = 2 * math.pi * np.arange(periods * samples) / samples
    return np.real(np.exp(1j * np.outer(angle, n)) @ phasors).T


def phasors_of(values, harmonics):
    """I_k of i(t) = Re sum_k I_k exp(j k w t), k = 1 to harmonics, from one period of samples (nodes, n)."""
    values = np.asarray(values, dtype=float)
    spectrum = np.fft.fft(values, axis=-1) * 2 / values.shape[-1]
    return spectrum[:, 1:harmonics + 1].T


def record(phasors, frequency, periods=PERIODS, samples=SAMPLES):
    """Times and values of one node's waveform over whole periods, with the end of the last one."""
    t = np.arange(periods * samples + 1) / (samples * frequency)
    values = waveform(np.asarray(phasors).reshape(-1, 1), samples, periods + 1)[0, :t.size]
    return t, values


def thd_percent(phasors, frequency):
    """THD of one node to the 9th harmonic, counted by measure.thd_percent on its record."""
    t, values = record(phasors, frequency)
    return measure.thd_percent(t, values, frequency, PERIODS, 0.0)


# periodic steady state
def pack(phasors):
    return np.concatenate([phasors.real.ravel(), phasors.imag.ravel()])


def unpack(x, shape):
    half = x.size // 2
    return (x[:half] + 1j * x[half:]).reshape(shape)


def periodic_state(admittance, drive, residual, tolerance=1e-9, iterations=50, samples=SAMPLES):
    """Phasors V_k of the periodic steady state of Y(k w) V_k + N_k(V) = J_k, k = 1 to H, shape (H, nodes).

    admittance is Y at each harmonic (H, nodes, nodes), drive J (H, nodes), and residual maps node voltages
    over one period (nodes, samples) to the currents of the nonlinear elements beyond their linear part,
    whose phasors are N_k. Their mean is left out, as the filter's DC loop holds the levels of lp and bp.
    Newton's method on the real and imaginary parts starts from the linear solution."""
    admittance = np.asarray(admittance, dtype=complex)
    drive = np.asarray(drive, dtype=complex)
    harmonics = drive.shape[0]

    def error(x):
        v = unpack(x, drive.shape)
        currents = phasors_of(residual(waveform(v, samples)), harmonics)
        return pack(np.einsum("kij,kj->ki", admittance, v) + currents - drive)

    x = pack(np.linalg.solve(admittance, drive[..., None])[..., 0])
    limit = tolerance * np.max(np.abs(drive))
    delta = 1e-6 * max(np.max(np.abs(x)), 1e-3)
    r = error(x)
    for _ in range(iterations):
        if np.max(np.abs(r)) < limit:
            return unpack(x, drive.shape)
        jacobian = np.empty((x.size, x.size))
        for k in range(x.size):
            moved = x.copy()
            moved[k] += delta
            jacobian[:, k] = (error(moved) - r) / delta
        step = np.linalg.solve(jacobian, r)
        # halve the step until the error falls, for swings that reach a curve's clipping
        for _ in range(20):
            trial = error(x - step)
            if np.linalg.norm(trial) < np.linalg.norm(r):
                break
            step = step / 2
        else:
            raise DistortionError("harmonic balance found no step that lowers its error")
        x, r = x - step, trial
    raise DistortionError(f"harmonic balance did not converge in {iterations} iterations")


class Distortion:
    """The node equations of model.filter at harmonics of a sine echo from vcm into A, with the core's curves
    added."""

    def __init__(self, parameters, curves, code, state="after", harmonics=HARMONICS):
        self.filter = Filter(parameters)
        self.curves = curves
        self.code = code
        self.state = state
        self.harmonics = harmonics

    def periodic(self, echo_peak, frequency, parts=CoreCurves.PARTS):
        """Phasors of A, B, Z and vcm at harmonics 1 to 9, shape (9, 4)."""
        harmonic_hz = frequency * np.arange(1, self.harmonics + 1)
        admittance = self.filter.matrix(self.code, harmonic_hz, self.state)
        drive = np.zeros((self.harmonics, len(ECHO)), dtype=complex)
        drive[0] = echo_peak * np.asarray(ECHO)
        return periodic_state(admittance, drive, lambda v: self.curves.residual(v, parts))

    def bandpass(self, echo_peak, frequency, parts=CoreCurves.PARTS):
        """THD of bp in % and its peak-to-peak swing in V."""
        phasors = self.periodic(echo_peak, frequency, parts)[:, Z]
        t, values = record(phasors, frequency)
        return thd_percent(phasors, frequency), measure.peak_to_peak(t, values, t[0], t[-1])
