import math

import numpy as np

from analysis import measure

from .parameters import CODES

# nodes: A (in, the echo's node), B (lp), Z (bp) and V (vcm, fed by the bench); X (hp) lies inside the dvcc's
# equation
A, B, Z, V = 0, 1, 2, 3
# the bench's echo flows from vcm into A, the injector's tone from the supply into A
ECHO = (1.0, 0.0, 0.0, -1.0)
TONE = (1.0, 0.0, 0.0, 0.0)


class Filter:
    """Node equations of the core with its real loads, at any code between 0 and 63.

    With the node voltages against ground and J the currents driven into them,

        A:  (G1 + y_a + e_aa) V_A + y_ab V_B + (gm_minus + e_az) V_Z + (-G1 + y_av + e_av) V_V = J_A
        B:  y_ba V_A + (s C1 + y_b) V_B - gm_plus V_Z + (-s C1 + y_bv) V_V = J_B
        Z:  (-alpha beta1 G2 + e_za) V_A + (alpha beta2 G2 + y_zb) V_B + (Y2 + y_z + e_zz) V_Z
            + (-Y2 + y_zv + e_zv) V_V = J_Z
        V:  (-G1 + y_va + e_va) V_A + (-s C1 + y_vb) V_B + (-Y2 + y_vz + e_vz) V_Z
            + (G1 + s C1 + Y2 + y_vv + e_vv) V_V = J_V

    R1 = 1/G1, C1 and Y2, C2 in series with Rz or with Rz and its closed switch in parallel, join A, B and Z to
    vcm. V_X = beta1 V_A - beta2 V_B drives R2 = 1/G2, I_Z = alpha V_X / R2, and the ota sinks gm_minus V_Z from
    A and sources gm_plus V_Z into B. The y terms are what the core's own block runs show at its ports beyond
    these elements, and the e terms are what the rest of the front end and the bench add, vcm's 20 Ohm feed
    among them.
    """

    def __init__(self, parameters):
        self.p = parameters
        self.frequency = parameters.frequency

    def _entry(self, name, code, frequency):
        # linear in code between the two codes either side, linear in frequency on the block runs' grid
        values = self.p.core[name]
        code = float(code)
        if not 0 <= code <= CODES - 1:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        low = min(int(math.floor(code)), CODES - 2)
        weight = code - low
        row = (1 - weight) * values[low] + weight * values[low + 1]
        return np.interp(frequency, self.frequency, row.real) + 1j * np.interp(frequency, self.frequency, row.imag)

    def _surrounding(self, name, state, frequency):
        values = self.p.surroundings[state][name]
        return np.interp(frequency, self.frequency, values.real) + 1j * np.interp(frequency, self.frequency,
                                                                                    values.imag)

    def c2_branch(self, frequency, shorted):
        """C2 in series with Rz, whose switch is closed while the tone runs."""
        p = self.p.passives
        resistance = p["rz"] * p["switch"] / (p["rz"] + p["switch"]) if shorted else p["rz"]
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return s * p["c2"] / (1 + s * p["c2"] * resistance)

    def matrix(self, code, frequency, state, gm_scale=1.0):
        """Admittance matrix of A, B, Z and vcm at each frequency, shape (n, 4, 4).

        state is 'search' (Rz shorted, injector enabled with its bias off, latch running) or 'after'
        (Rz in circuit, injector disabled, latch idle after done)."""
        if state not in ("search", "after"):
            raise ValueError(f"unknown state {state}")
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        p = self.p.passives
        s = 2j * math.pi * frequency
        y = {name: self._entry(name, code, frequency) for name in self.p.core}
        e = {name: self._surrounding(name, state, frequency) for name in self.p.surroundings[state]}
        g1, g2, c1 = 1 / p["r1"], 1 / p["r2"], s * p["c1"]
        y2 = self.c2_branch(frequency, state == "search")
        gm_plus, gm_minus = gm_scale * y["gm_plus"], gm_scale * y["gm_minus"]
        m = np.zeros((frequency.size, 4, 4), dtype=complex)
        m[:, A, A] = g1 + y["y_a"] + e["y_aa"]
        m[:, A, B] = y["y_ab"]
        m[:, A, Z] = gm_minus + e["y_az"]
        m[:, A, V] = -g1 + y["y_av"] + e["y_av"]
        m[:, B, A] = y["y_ba"]
        m[:, B, B] = c1 + y["y_b"]
        m[:, B, Z] = -gm_plus
        m[:, B, V] = -c1 + y["y_bv"]
        m[:, Z, A] = -y["alpha"] * y["beta1"] * g2 + e["y_za"]
        m[:, Z, B] = y["alpha"] * y["beta2"] * g2 + y["y_zb"]
        m[:, Z, Z] = y2 + y["y_z"] + e["y_zz"]
        m[:, Z, V] = -y2 + y["y_zv"] + e["y_zv"]
        m[:, V, A] = -g1 + y["y_va"] + e["y_va"]
        m[:, V, B] = -c1 + y["y_vb"]
        m[:, V, Z] = -y2 + y["y_vz"] + e["y_vz"]
        m[:, V, V] = g1 + c1 + y2 + y["y_vv"] + e["y_vv"]
        return m

    def voltages(self, code, frequency, state, drive, gm_scale=1.0):
        """Node voltages for the currents drive into A, B, Z and vcm, shape (n, 4)."""
        y = self.matrix(code, frequency, state, gm_scale)
        currents = np.broadcast_to(np.asarray(drive, dtype=complex).reshape(1, 4, 1), (y.shape[0], 4, 1))
        return np.linalg.solve(y, currents)[:, :, 0]

    def transfer(self, code, frequency, state, gm_scale=1.0, drive=ECHO):
        """V(bp) for the echo's unit current, as the benches measure the bandpass."""
        return self.voltages(code, frequency, state, drive, gm_scale)[:, Z]

    def sweep(self, code, state, points=4000):
        """Bandpass over the block runs' band on a fine logarithmic grid."""
        frequency = np.geomspace(self.frequency[0], self.frequency[-1], points)
        return frequency, self.transfer(code, frequency, state)

    def centre(self, code, state):
        """Zero-phase frequency of V(bp) / I(in), as the benches measure it."""
        frequency, response = self.sweep(code, state)
        return measure.zero_phase_frequency(frequency, response)

    def response(self, code, state):
        """Centre, gain peak and Q, as the frontend bench measures them."""
        frequency, response = self.sweep(code, state)
        centre = measure.zero_phase_frequency(frequency, response)
        peak, low, high = measure.passband(frequency, response)
        return {"centre": centre, "peak": peak, "q": measure.quality_factor(centre, low, high), "low": low,
                "high": high, "gain": float(abs(np.interp(centre, frequency, np.abs(response))))}
