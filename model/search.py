import math

import numpy as np

from .filter import TONE, V, Z, Filter
from .parameters import CODES, HARMONICS

NOMINAL_CODE = 22
FIRST_TRIAL = 32
CLOCKS_PER_PERIOD = 8
# phase b edges after the edge that applies a trial code (one clock later), as tune.sv counts them
DECISION_EDGES = (2, 3, 5, 6)
SWAP_EDGE = 3
BIT_EDGES = 6
# the injector starts at reset release and the first trial code follows the third phase b edge
START_EDGES = 3


def bits(code):
    return [(code >> (5 - k)) & 1 for k in range(6)]


class Search:
    """The search of tune.sv on the model's filter, with the terms that move its balance.

    The latch compares bp with the level that the hold took at code 22, at the latch instant after each
    phase b edge. What it sees is the steady state of the tone and its harmonics through the filter, the
    residue of the last code change or polarity swap, and the offset: bp's own level at the trial code less
    that at code 22, with the latch's offset.
    """

    def __init__(self, parameters):
        self.p = parameters
        self.filter = Filter(parameters)
        self.tone_hz = parameters.tone_hz
        self.period = 1 / self.tone_hz
        self.clock = self.period / CLOCKS_PER_PERIOD
        self.harmonic_hz = self.tone_hz * np.arange(1, HARMONICS + 1)
        self._steady = {}
        self._plants = {}

    # tone
    def fundamental_crossing(self, polarity="positive"):
        """Rising zero crossing of the tone's fundamental after the phase b edge, in s."""
        angle = np.angle(self.p.tone[polarity][0])
        # fundamental = |J1| cos(w t + angle), rising through zero where w t + angle = -pi / 2
        return ((-math.pi / 2 - angle) / (2 * math.pi) % 1.0 + 0.5) % 1.0 * self.period - self.period / 2

    def latch_view(self, code, frequency, gm_scale=1.0):
        """bp against vcm for the tone's unit current, as the latch sees it against the held reference."""
        voltages = self.filter.voltages(code, frequency, "search", TONE, gm_scale)
        return voltages[:, Z] - voltages[:, V]

    def amplitude(self, code):
        """Peak of the tone's fundamental at bp while the search runs."""
        return abs(self.latch_view(code, self.tone_hz)[0] * self.p.tone["positive"][0])

    def gm_scale(self, code):
        """Transconductance at the tone's amplitude against the small-signal one."""
        return float(np.interp(code, self.p.compression_codes, self.p.compression_ratio))

    def latch(self):
        """The latch's instant after the phase b edge and its offset, which the search needs."""
        if self.p.latch_instant is None or self.p.latch_offset is None:
            raise ValueError("the latch's instant and offset are not among the parameters")
        return self.p.latch_instant, self.p.latch_offset

    def offset(self, code):
        return float(np.interp(code, np.arange(CODES), self.p.bp_level) - self.p.bp_level[NOMINAL_CODE]
                     + self.latch()[1])

    # steady state
    def steady(self, code, instant, harmonics=HARMONICS, polarity="positive", compressed=True):
        """bp against its level at the trial code, at an instant after the phase b edge, in steady state."""
        scale = self.gm_scale(code) if compressed else 1.0
        gain = self.latch_view(code, self.harmonic_hz[:harmonics], scale)
        tone = self.p.tone[polarity][:harmonics]
        n = np.arange(1, harmonics + 1)
        return float(np.sum(np.real(gain * tone * np.exp(2j * math.pi * n * self.tone_hz * instant))))

    # transients
    def plant(self, code):
        """State equations of A, B, Z and vcm from the admittances at the tone, C x' = -G x + J."""
        key = round(float(code), 6)
        if key not in self._plants:
            y = self.filter.matrix(code, self.tone_hz, "search", self.gm_scale(code))[0]
            omega = 2 * math.pi * self.tone_hz
            conductance = y.real
            capacitance = y.imag / omega
            if np.linalg.cond(capacitance) > 1e12:
                raise ValueError("the state equations need capacitance at each of A, B, Z and vcm")
            inverse = np.linalg.inv(capacitance)
            system = -inverse @ conductance
            drive = inverse @ np.asarray(TONE)
            values, vectors = np.linalg.eig(system)
            if np.any(values.real >= 0):
                raise ValueError(f"state equations at code {code} are not stable")
            back = np.linalg.inv(vectors)
            step = (vectors @ np.diag(np.exp(values * self.clock)) @ back).real
            # exact for a current that holds its level over each clock, as the staircase does
            held = (vectors @ np.diag((np.exp(values * self.clock) - 1) / values) @ back).real @ drive
            self._plants[key] = (step, held)
        return self._plants[key]

    def staircase(self, polarity):
        """The tone's level over each clock of a period from the phase b edge, scaled to its fundamental."""
        levels = np.sin((2 * np.arange(CLOCKS_PER_PERIOD) + 1) * math.pi / CLOCKS_PER_PERIOD)
        # an 8-step staircase carries sinc(pi / 8) of its levels' sine in its fundamental
        fundamental = math.sin(math.pi / CLOCKS_PER_PERIOD) / (math.pi / CLOCKS_PER_PERIOD)
        amplitude = abs(self.p.tone["positive"][0]) / fundamental
        return (amplitude if polarity == "positive" else -amplitude) * levels

    def periodic(self, code, polarity):
        """State at a phase b edge in the periodic steady state of the state equations."""
        step, held = self.plant(code)
        levels = self.staircase(polarity)
        state = np.zeros(4)
        power = np.eye(4)
        for level in levels[::-1]:
            state = state + power @ held * level
            power = power @ step
        return np.linalg.solve(np.eye(4) - power, state)

    def advance(self, state, code, polarity, clocks, phase):
        """Run the state equations over whole clocks; phase counts clocks from the last phase b edge."""
        step, held = self.plant(code)
        levels = self.staircase(polarity)
        for k in range(clocks):
            state = step @ state + held * levels[(phase + k) % CLOCKS_PER_PERIOD]
        return state

    def residue(self, state, code, polarity):
        """bp against vcm less its periodic steady state, at a phase b edge."""
        periodic = self.periodic(code, polarity)
        return float(state[Z] - state[V] - periodic[Z] + periodic[V])

    # the search
    def run(self, residues=True, harmonics=HARMONICS, instant=None, compressed=True, offset=True):
        """Trial codes, votes and final code of one search, as tune.sv makes them."""
        instant = self.latch()[0] if instant is None else instant
        code = NOMINAL_CODE
        state = np.zeros(4)
        state = self.advance(state, code, "positive", START_EDGES * CLOCKS_PER_PERIOD, 0)
        trial = FIRST_TRIAL
        code = FIRST_TRIAL
        history = []
        while True:
            # one clock at the old code, then the trial code's own clocks
            votes = []
            clocks_done = 0
            polarity = "positive"
            for slot, edge in enumerate(DECISION_EDGES):
                target = edge * CLOCKS_PER_PERIOD
                if clocks_done == 0:
                    state = self.advance(state, history[-1]["code"] if history else NOMINAL_CODE, polarity, 1, 0)
                    clocks_done = 1
                state = self.advance(state, code, polarity, target - clocks_done, clocks_done)
                clocks_done = target
                value = self.steady(code, instant, harmonics, polarity, compressed)
                if residues:
                    value += self.residue(state, code, polarity)
                if offset:
                    value += self.offset(code)
                high = value > 0
                votes.append(high if slot < 2 else not high)
                if edge == SWAP_EDGE:
                    polarity = "negative"
            leads = sum(votes)
            history.append({"code": code, "trial": trial, "leads": leads})
            clear = leads >= 3
            balance = leads == 2
            if clear:
                code &= ~trial
            if balance or trial == 1:
                break
            trial >>= 1
            code |= trial
        return code, history

    def balance(self, value):
        """Fractional code at which a decision value passes zero, rising with code."""
        low, high = 0.0, float(CODES - 1)
        at_low, at_high = value(low), value(high)
        if not at_low < 0 < at_high:
            raise ValueError(f"no balance within the codes: {at_low:.3g} V at 0, {at_high:.3g} V at 63")
        for _ in range(40):
            middle = 0.5 * (low + high)
            if value(middle) < 0:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def centre_shift(self, code):
        """Search-state centre at a code against that where the fundamental alone balances, in %."""
        if not hasattr(self, "_reference"):
            crossing = self.fundamental_crossing()
            self._base = self.balance(lambda c: self.steady(c, crossing, 1, compressed=False))
            self._reference = self.filter.centre(self._base, "search")
        return 100 * (self.filter.centre(code, "search") / self._reference - 1)

    def tone_terms(self):
        """Terms that the tone and the filter alone set: the harmonics, gm at the tone and the swap's residue."""
        crossing = self.fundamental_crossing()
        shift = self.centre_shift
        terms = {}
        terms["harmonic"] = shift(self.balance(lambda c: self.steady(c, crossing, compressed=False)))
        terms["compression"] = shift(self.balance(lambda c: self.steady(c, crossing, 1)))

        def swapped(slot_edges):
            # decision after a swap from the + tone's periodic state, with the - tone's steady state taken out
            def value(code):
                state = self.periodic(code, "positive")
                state = self.advance(state, code, "negative", slot_edges * CLOCKS_PER_PERIOD, 0)
                return self.steady(code, crossing, 1, compressed=False) - self.residue(state, code, "negative")
            return shift(self.balance(value))

        swap = [swapped(DECISION_EDGES[2] - SWAP_EDGE), swapped(DECISION_EDGES[3] - SWAP_EDGE)]
        terms["swap"] = max(swap, key=abs)
        terms["balance_code"] = self._base
        terms["balance_mhz"] = self._reference / 1e6
        return terms

    def terms(self, final_code):
        """Shift of the balance by each systematic term, in % of the centre where the fundamental balances."""
        instant, _ = self.latch()
        terms = self.tone_terms()
        shift = self.centre_shift
        terms["skew"] = shift(self.balance(lambda c: self.steady(c, instant, 1, compressed=False)))
        whole = self.balance(lambda c: self.steady(c, instant))
        terms["all_steady"] = shift(whole)
        final = self.filter.response(final_code, "search")
        dead_zone = abs(self.offset(final_code)) / (2 * final["q"] * self.amplitude(final_code))
        terms["dead_zone"] = 100 * dead_zone
        terms["dac_step"] = 100 * (final["centre"] / self.filter.centre(whole, "search") - 1)
        terms["rz"] = 100 * (self.filter.centre(final_code, "after") / final["centre"] - 1)
        return terms
