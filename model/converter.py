"""Dual-slope converter model"""

import math
from dataclasses import dataclass, field, replace

CLOCK_PERIOD = 100e-9
AGND = 0.9
VREFN = 0.4
TRIM_LIMIT = 63


@dataclass(frozen=True)
class Path:
    """One mode's resistor path and the steps that its switches leave on the capacitor.

    The run-up resistance moves with u = VIN - AGND through the string's substrate term and the
    input switch, R_up(u) = r_runup (1 + linear u + square u^2), while run-down always sees VREFN.
    The switches' charge and the string's own delay leave a step on vc between the phases,
    step(u) = gap_step + gap_linear u + gap_square u^2. The comparator adds its preamplifier's
    pole (comparator_tau) and a fixed delay (comparator_lag).

    The reference switch closes reference_delay after the clock edge that starts run-down, and
    the controller adds word_offset to the trim word in every conversion of this mode.
    """

    runup_counts: int
    limit: int
    r_runup: float
    r_rundown: float
    linear: float = 0.0
    square: float = 0.0
    reset_level: float = 0.0
    gap_step: float = 0.0
    gap_linear: float = 0.0
    gap_square: float = 0.0
    comparator_lag: float = 0.0
    comparator_tau: float = 0.0
    reference_delay: float = 0.0
    word_offset: int = 0

    def r_input(self, u):
        return self.r_runup * (1 + self.linear * u + self.square * u * u)

    def step(self, u):
        return self.gap_step + self.gap_linear * u + self.gap_square * u * u


@dataclass(frozen=True)
class Noise:
    """Input-referred rms terms in 1024-count mode (V)."""

    string: float = 0.0
    integrator: float = 0.0
    reset: float = 0.0
    comparator: float = 0.0

    def total(self):
        return math.sqrt(self.string ** 2 + self.integrator ** 2 + self.reset ** 2 + self.comparator ** 2)


@dataclass(frozen=True)
class Parameters:
    """The converter's block figures.

    trim_charge is the charge that one trim LSB moves onto the capacitor when the plates move,
    positive when a positive word lowers vc. autozero_level is vc at the auto-zero cycle's latch
    evaluation with word 0, which holds the reset level, the op-amp's offset integrated for 64
    clocks through the 64-count string and the auto-zero switch's own charge.
    """

    capacitance: float
    opamp_gain: float
    opamp_offset: float
    comparator_offset: float
    paths: dict
    noise: Noise = field(default_factory=Noise)
    trim_charge: float = 0.0
    autozero_level: float = 0.0

    @classmethod
    def ideal(cls, resistance=2.56e6, capacitance=52e-12, trim_charge=4e-15):
        """An ideal integrator on the nominal string and capacitor.

        The comparator decides half a clock after the crossing, the placement that makes the
        quantizer round to the nearest count.
        """
        half = CLOCK_PERIOD / 2
        return cls(capacitance=capacitance, opamp_gain=math.inf, opamp_offset=0.0, comparator_offset=0.0,
                   paths={1024: Path(1024, 1023, resistance, resistance, comparator_lag=half),
                          64: Path(64, 127, resistance / 16, resistance / 16, comparator_lag=half)},
                   trim_charge=trim_charge)

    def with_path(self, counts, **changes):
        paths = dict(self.paths)
        paths[counts] = replace(paths[counts], **changes)
        return replace(self, paths=paths)


class Converter:
    """Run-up for N1 clocks, run-down until the comparator sees the capacitor voltage return.

    With vg = AGND + Vos - vc/A, the capacitor voltage vc = vint - vg follows
    dvc/dt = -(u + vc/A) / (R C), u = V - AGND - Vos, for a source V through R.

    A trim word w moves the plates once in the hold clock, so vc starts run-up at
    reset_level - w q / C, with q the trim charge per LSB. That refers to the input as w q R / T1
    in both modes.
    """

    def __init__(self, parameters):
        self.p = parameters

    # trim
    def trim_step(self):
        """Fall of vc for one positive trim LSB."""
        return self.p.trim_charge / self.p.capacitance

    def trim_input(self, counts):
        """One trim LSB referred to the input in the given mode."""
        path = self.p.paths[counts]
        return self.p.trim_charge * path.r_runup / (path.runup_counts * CLOCK_PERIOD)

    def autozero_end(self, word):
        """vc at the auto-zero cycle's latch evaluation for a trim word."""
        return self.p.autozero_level - check_word(word) * self.trim_step()

    def autozero_decision(self, word):
        """The latch's static decision at the end of an auto-zero cycle, 1 for crossed."""
        return int(self.autozero_end(word) >= self.p.comparator_offset)

    def autozero_word(self):
        """The controller's search: sign from the decision at word 0, then magnitude bits 5 to 0.

        A crossed decision says the residual acts as a negative input, so the sign is positive.
        Each bit is set, one cycle is run, and the bit is kept while the decision still equals the
        first one. A negative word then takes one LSB more, so that every residual lies on the side of
        the threshold that a positive word leaves, and the word saturates at +-63.
        """
        first = self.autozero_decision(0)
        sign = 1 if first else -1
        magnitude = 0
        for bit in reversed(range(6)):
            trial = magnitude | 1 << bit
            if self.autozero_decision(sign * trial) == first:
                magnitude = trial
        if sign < 0:
            magnitude = min(TRIM_LIMIT, magnitude + 1)
        return sign * magnitude

    def phase(self, vc0, u, resistance, time):
        """Capacitor voltage after integrating u through resistance for time."""
        tau = resistance * self.p.capacitance
        gain = self.p.opamp_gain
        if math.isinf(gain):
            return vc0 - u * time / tau
        return (vc0 + gain * u) * math.exp(-time / (gain * tau)) - gain * u

    def return_time(self, vc0, u, resistance, threshold):
        """Time for the run-down to bring vc from vc0 up to threshold, or inf."""
        tau = resistance * self.p.capacitance
        gain = self.p.opamp_gain
        if vc0 >= threshold:
            return 0.0
        if math.isinf(gain):
            return (threshold - vc0) * tau / -u if u < 0 else math.inf
        ratio = (vc0 + gain * u) / (threshold + gain * u)
        if ratio <= 0:
            return math.inf
        return gain * tau * math.log(ratio)

    def runup_end(self, vin, counts, time=None, word=0):
        """Capacitor voltage when phi_ref rises, after the trim, run-up and the step between the phases."""
        path = self.p.paths[counts]
        u = vin - AGND - self.p.opamp_offset
        if time is None:
            time = path.runup_counts * CLOCK_PERIOD
        start = path.reset_level - check_word(word) * self.trim_step()
        return self.phase(start, u, path.r_input(vin - AGND), time) + path.step(vin - AGND)

    def rundown_time(self, vc1, counts, threshold):
        path = self.p.paths[counts]
        return self.return_time(vc1, VREFN - AGND - self.p.opamp_offset, path.r_rundown, threshold)

    def decision_time(self, vin, counts, word=0):
        """Time after phi_ref rises at which the comparator first decides 'crossed'.

        The preamplifier is one pole of time constant tau, settled on vc when run-down starts.
        On a ramp its output trails by s tau (1 - exp(-t/tau)), so it crosses at
        t = t0 + tau (1 - exp(-t/tau)), with t0 the capacitor's own crossing. A fixed delay
        then stands for the sampling phase.
        """
        path = self.p.paths[counts]
        returned = self.rundown_time(self.runup_end(vin, counts, word=word), counts, self.p.comparator_offset)
        if returned == 0.0 or math.isinf(returned):
            return returned
        time = returned
        tau = path.comparator_tau
        if tau > 0:
            time = returned + tau
            for _ in range(60):
                time = returned + tau * (1 - math.exp(-time / tau))
        return time + path.comparator_lag

    def conversion_word(self, word, counts):
        """The word the plates apply in a conversion, the mode's offset added and saturated."""
        total = check_word(word) + self.p.paths[counts].word_offset
        return max(-TRIM_LIMIT, min(TRIM_LIMIT, total))

    def code(self, vin, counts, word=0):
        """Clock edges counted before the controller sees the comparator's first 'crossed' decision.

        The latch evaluates at each rising edge j T after the edge that starts run-down, and
        decides 'crossed' once j T reaches the reference delay plus the decision time. The
        controller skips the first edge's output, so the first crossed evaluation at edge j leaves
        the count at j - 1.
        """
        path = self.p.paths[counts]
        time = self.decision_time(vin, counts, self.conversion_word(word, counts))
        if math.isinf(time):
            return path.limit
        return min(path.limit, max(0, math.ceil((time + path.reference_delay) / CLOCK_PERIOD) - 1))

    def ideal_code(self, vin, counts):
        return self.p.paths[counts].runup_counts * (vin - AGND) / (AGND - VREFN)


def check_word(word):
    """A trim word as the controller holds it, sign and six magnitude bits."""
    if word != int(word) or abs(word) > TRIM_LIMIT:
        raise ValueError(f"trim word {word} is not an integer within +-{TRIM_LIMIT}")
    return int(word)


def code_edge(converter, counts, k, word=0, tolerance=1e-9):
    """Input voltage of the transition from code k - 1 to code k."""
    low, high = AGND - 0.05, AGND + 0.6
    if converter.code(low, counts, word) >= k or converter.code(high, counts, word) < k:
        raise ValueError(f"the edge to code {k} is not between its search limits")
    while high - low > tolerance:
        middle = 0.5 * (low + high)
        if converter.code(middle, counts, word) >= k:
            high = middle
        else:
            low = middle
    return high


def offset(converter, counts, word=0, k=1):
    """Input shift of code edge k against its ideal place, k - 1/2 LSB above AGND.

    The offset bench of the transistors reads edge 2 of the 64-count mode.
    """
    lsb = (AGND - VREFN) / converter.p.paths[counts].runup_counts
    return code_edge(converter, counts, k, word) - (AGND + (k - 0.5) * lsb)


def line_offset(converter, counts, word=0, first=4, last=8):
    """Offset of the line through two code edges, extended back to the first edge's ideal place.

    The preamplifier's lag has not settled on the short run-down of the first codes, which moves
    their edges and not the others. Edges 4 and 8 come six of its time constants or more into
    run-down at every corner.
    """
    low, high = (code_edge(converter, counts, k, word) for k in (first, last))
    return low - (first - 0.5) * (high - low) / (last - first) - AGND


def code_edges(converter, counts=1024, tolerance=1e-9):
    """Input voltage of each code transition k-1 to k, by bisection on the monotonic transfer."""
    limit = converter.p.paths[counts].limit
    low, high = AGND - 0.1, AGND + 0.6
    if converter.code(low, counts) != 0 or converter.code(high, counts) != limit:
        raise ValueError("the transfer does not span every code between its search limits")
    edges = []
    for k in range(1, limit + 1):
        a = edges[-1] if edges else low
        b = high
        while b - a > tolerance:
            middle = 0.5 * (a + b)
            if converter.code(middle, counts) >= k:
                b = middle
            else:
                a = middle
        edges.append(b)
    return edges


def linearity(edges, lsb=(AGND - VREFN) / 1024):
    """DNL and INL in LSB from the code edges, INL both end-point and best-fit."""
    widths = [(b - a) / lsb for a, b in zip(edges, edges[1:])]
    dnl = [w - 1 for w in widths]
    count = len(edges)
    step = (edges[-1] - edges[0]) / (count - 1)
    endpoint = [(e - (edges[0] + i * step)) / lsb for i, e in enumerate(edges)]
    mean_i = (count - 1) / 2
    mean_e = sum(edges) / count
    slope = sum((i - mean_i) * (e - mean_e) for i, e in enumerate(edges)) / sum((i - mean_i) ** 2 for i in range(count))
    bestfit = [(e - (mean_e + (i - mean_i) * slope)) / lsb for i, e in enumerate(edges)]
    return {"dnl_lsb": max(abs(d) for d in dnl),
            "inl_endpoint_lsb": max(abs(x) for x in endpoint),
            "inl_bestfit_lsb": max(abs(x) for x in bestfit),
            "dnl": dnl, "inl_endpoint": endpoint}
