# dsadc controller testbench

import json
import math
import os
from dataclasses import dataclass, field

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.queue import Queue
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, SimTimeoutError, Timer, with_timeout

from model.converter import CLOCK_PERIOD, TRIM_LIMIT, Converter

# Times are in simulator steps of 1 ps
PERIOD = 100_000
CMP_DELAY = 5_000
RESET_CLOCKS = 16
RELEASE_CLOCKS = 2
AUTOZERO_CLOCKS = 64
QUIET_CLOCKS = 4
CYCLE_CLOCKS = RESET_CLOCKS + 1 + AUTOZERO_CLOCKS + QUIET_CLOCKS + 1
SEARCH_CYCLES = 7
CALIBRATION_CLOCKS = SEARCH_CYCLES * CYCLE_CLOCKS
TRIM_LSB_MV = 0.1
SIGNALS = ("phi_rst", "phi_in", "phi_ref", "cmp_en", "sel64", "busy", "eoc", "phi_az")
BUSES = ("code", "trim_plate", "trim")
TRACKED = SIGNALS + ("trim_plate", "trim")
IDLE = {"phi_rst": 1, "phi_in": 0, "phi_ref": 0, "cmp_en": 0, "busy": 0, "eoc": 0, "code": 0,
        "phi_az": 0, "trim_plate": 0, "trim": 0}
NO_WORD = (0, 0)

# phi_ref rises this fraction of a clock after the first run-down edge
LATE = {64: 0.5, 1024: 0.0}

assert round(CLOCK_PERIOD * 1e12) == PERIOD


def first_crossed(decision, late=0.0):
    """Index of the first rising edge from the first run-down edge on whose evaluation decides 'crossed'.

    phi_ref rises late clocks after the first run-down edge, and the decision time counts from there.
    """
    if math.isinf(decision):
        return math.inf
    edge = max(0, math.ceil(decision / CLOCK_PERIOD + late))
    while edge > 0 and (edge - 1 - late) * CLOCK_PERIOD >= decision:
        edge -= 1
    while (edge - late) * CLOCK_PERIOD < decision:
        edge += 1
    return edge


def plate_word(rest, now):
    """Signed trim that the plates inject, in LSBs, from their levels when phi_rst opened and now.

    A plate moving from VREFN (1) to AGND (0) acts as a positive input.
    """
    return sum((1 << bit) * (((rest >> bit) & 1) - ((now >> bit) & 1)) for bit in range(6))


def signed(word):
    sign, magnitude = word
    return -magnitude if sign else magnitude


def trim_bits(word):
    sign, magnitude = word
    return sign << 6 | magnitude


def plates(word, moved):
    sign, magnitude = word
    return magnitude if moved == bool(sign) else 0


def applied(word, counts, lag_trim):
    """The word on the plates through a conversion: the held word, and the lag trim in 64-count mode."""
    value = signed(word) + (lag_trim if counts == 64 else 0)
    value = max(-TRIM_LIMIT, min(TRIM_LIMIT, value))
    return (1 if value < 0 else 0, abs(value))


class Pin:
    """An input driven by the bench, with its history for the synchronizer's expectation."""

    def __init__(self, bench, handle, value):
        self.bench = bench
        self.handle = handle
        self.changes = [(get_sim_time("step"), value)]
        handle.value = value

    def set(self, value):
        # Refuse a change exactly at a rising edge, where the simulator's event order would decide
        # which edge samples it and the expectation could not follow.
        now = get_sim_time("step")
        if self.bench.origin is not None and (now - self.bench.origin) % PERIOD == 0:
            raise RuntimeError(f"{self.handle._name} driven exactly at a rising clock edge")
        if value != self.changes[-1][1]:
            self.changes.append((now, value))
        self.handle.value = value

    def before(self, time):
        for changed, value in reversed(self.changes):
            if changed < time:
                return value
        return self.changes[0][1]

    def last_rise(self, time):
        for (changed, value), (_, earlier) in zip(reversed(self.changes), reversed(self.changes[:-1])):
            if changed < time and value == 1 and earlier == 0:
                return changed
        return None

    def fell_within(self, start, end):
        return any(start < changed <= end and value == 0 for changed, value in self.changes)


# Outputs of each phase, and whether the trim plates are moved in it
PHASES = {"reset": {"phi_rst": 1, "moved": False},
          "hold": {"moved": True},
          "runup": {"phi_in": 1, "moved": True},
          "gap": {"moved": True},
          "rundown first": {"phi_ref": 1, "cmp_en": 1, "moved": True},
          "rundown": {"phi_ref": 1, "cmp_en": 1, "moved": True},
          "done": {"phi_rst": 1, "moved": False},
          "idle": {"phi_rst": 1, "moved": False},
          "autozero reset": {"phi_rst": 1, "moved": False},
          "autozero hold": {"moved": True},
          "autozero integrate": {"phi_az": 1, "moved": True},
          "autozero quiet": {"moved": True},
          "autozero evaluate": {"cmp_en": 1, "moved": True}}


def search_words(word):
    """Words tried in the seven cycles that end in word: zero, then each bit on top of the bits above it.

    A negative word holds one LSB more than its search found. At 63 the search found 62 or 63,
    which were tried alike.
    """
    sign, magnitude = word
    if sign:
        magnitude = magnitude - 1 if magnitude < 63 else 62
    trials = [NO_WORD]
    for bit in range(5, -1, -1):
        above = magnitude & ~((1 << (bit + 1)) - 1)
        trials.append((sign, above | 1 << bit))
    return trials


@dataclass
class Conversion:
    label: str
    counts: int
    vin: float
    accept: int
    start_time: int
    model_code: int
    runup: int
    rundown: int
    calibrates: bool = False
    word: tuple = NO_WORD
    held_before: tuple = NO_WORD
    seen: dict = field(default_factory=lambda: {name: [] for name in TRACKED})
    code: int | None = None
    trim: int | None = None
    decisions: list = field(default_factory=list)
    failures: int = 0
    from_release: bool = False
    lag_trim: int = 0
    accept_time: int = 0

    @property
    def calibration(self):
        return CALIBRATION_CLOCKS if self.calibrates else 0

    @property
    def end(self):
        return self.calibration + RESET_CLOCKS + 1 + self.runup + 1 + self.rundown + 1

    def phases(self):
        """Phase, word on the plates and sel64 at every clock from the accepting edge to BUSY falling."""
        sel64 = 1 if self.counts == 64 else 0
        clocks = []
        if self.calibrates:
            for trial in search_words(self.word):
                for name, length in (("autozero reset", RESET_CLOCKS), ("autozero hold", 1),
                                     ("autozero integrate", AUTOZERO_CLOCKS), ("autozero quiet", QUIET_CLOCKS),
                                     ("autozero evaluate", 1)):
                    clocks += [(name, trial, 1)] * length

        # sel64 takes MODE one clock into the conversion's own reset
        # The lag trim joins the word from the reset on and leaves it in the done clock.
        word = applied(self.word, self.counts, self.lag_trim)
        for name, length, plated in (("reset", RESET_CLOCKS, word), ("hold", 1, word), ("runup", self.runup, word),
                                     ("gap", 1, word), ("rundown first", 1, word),
                                     ("rundown", self.rundown - 1, word), ("done", 1, self.word),
                                     ("idle", 1, self.word)):
            clocks += [(name, plated, sel64)] * length
        if self.calibrates:
            name, word, _ = clocks[self.calibration]
            clocks[self.calibration] = (name, word, 1)
        return clocks

    def expected(self):
        values = []
        clocks = self.phases()
        for number, (name, word, sel64) in enumerate(clocks):
            phase = PHASES[name]
            row = {signal: phase.get(signal, 0) for signal in ("phi_rst", "phi_in", "phi_ref", "cmp_en", "phi_az")}
            if name == "rundown first" and LATE[self.counts]:
                row["phi_ref"] = 0
            row["sel64"] = sel64
            row["busy"] = 0 if name == "idle" else 1
            row["eoc"] = 1 if name == "idle" else 0
            # The plates follow on the falling edge, so a rising edge shows the previous clock's phase.
            previous_name, previous_word, _ = clocks[number - 1] if number > 0 else ("idle", self.held_before, 0)
            row["trim_plate"] = plates(previous_word, PHASES[previous_name]["moved"])
            row["trim"] = trim_bits(self.word) if name == "idle" else 0
            values.append(row)
        return {signal: [(number, row[signal]) for number, row in enumerate(values)
                         if number > 0 and row[signal] != values[number - 1][signal]]
                for signal in TRACKED}

    def reference_edges(self):
        """Times at which phi_ref must rise and fall, in steps."""
        names = [name for name, _, _ in self.phases()]
        rise = self.accept_time + names.index("rundown first") * PERIOD + round(LATE[self.counts] * PERIOD)
        fall = self.accept_time + names.index("done") * PERIOD
        return [(rise, 1), (fall, 0)]


class Bench:
    def __init__(self, dut, name, parameters):
        self.dut = dut
        self.name = name
        self.log = dut._log
        self.converter = Converter(parameters)
        self.origin = None
        self.edge = 0
        self.failures = 0
        self.conversions = 0
        self.directions = {"up": 0, "down": 0}
        self.records = Queue()
        self.open = None
        self.flags = set()
        self.vin = 0.0
        self.label = ""
        self.reset_ok = []
        self.start_samples = []
        self.rundown = False
        self.integrated = None
        self.decision = math.inf
        self.crossed = False
        self.lag_trim = 0
        self.reference_rise = None
        self.reference_log = []
        self.reference_checks = {64: 0, 1024: 0}
        self.sel64_edges = 0
        self.offset_mv = 0.0
        self.held = NO_WORD
        self.calibrated = False
        self.rest_plates = 0
        self.rst_n = Pin(self, dut.rst_n, 0)
        self.start = Pin(self, dut.start, 0)
        self.mode = Pin(self, dut.mode, 1)
        self.az = Pin(self, dut.az, 0)
        dut.cmp.value = 0

    # Start the clock and the monitors, then reset
    async def begin(self, parameter_name):
        self.log.info("%s: parameters %s", self.name, parameter_name)
        self.lag_trim = self.read_lag_trim()
        await Timer(10, "ns")
        self.origin = get_sim_time("step")
        Clock(self.dut.clk, PERIOD, unit="step").start(start_high=True)
        start_soon(self._watch())
        start_soon(self._clear_cmp())
        start_soon(self._watch_reference(RisingEdge, 1))
        start_soon(self._watch_reference(FallingEdge, 0))
        await self.release(3)

    # Take the lag trim from the controller, so that its value stays in one place
    def read_lag_trim(self):
        try:
            value = self.dut.LAG_TRIM_64.value
        except AttributeError:
            self.fail("the controller has no LAG_TRIM_64 to read")
            raise
        value = int(value)
        if value >= 1 << 31:
            value -= 1 << 32
        self.log.info("%s: lag trim %+d LSB in 64-count conversions", self.name, value)
        return value

    def use(self, parameters, parameter_name):
        self.converter = Converter(parameters)
        self.log.info("%s: parameters %s", self.name, parameter_name)

    def fail(self, message):
        self.failures += 1
        self.log.error("MISMATCH %s", message)

    # Auto-zero decision
    # The residual offset, input-referred, is the comparator's offset plus 0.1 mV per trim LSB,
    # and cmp = 1 says it acts as a negative input.
    def decide(self, word):
        return self.offset_mv + TRIM_LSB_MV * word <= 0

    def expected_code(self, vin, counts, word):
        """Model code of vin, with the residual offset of the word on the plates."""
        return self.converter.code(vin + self.residual(signed(applied(word, counts, self.lag_trim))), counts)

    def expected_word(self):
        """The trim word that the calibration must find, as (sign, magnitude).

        The sign opposes the decision with word 0, and the magnitude is the largest one up to 63
        whose decision still equals that first one, one more for a negative word.
        """
        first = self.decide(0)
        sign = 0 if first else 1
        magnitude = max(size for size in range(64) if self.decide(-size if sign else size) == first)
        if sign:
            magnitude = min(63, magnitude + 1)
        return sign, magnitude

    def residual(self, word):
        return (self.offset_mv + TRIM_LSB_MV * word) * 1e-3

    async def after_edge(self, offset):
        await RisingEdge(self.dut.clk)
        await Timer(offset, "step")

    def read(self):
        sample = {}
        for name in SIGNALS + BUSES:
            value = getattr(self.dut, name).value
            sample[name] = int(value) if value.is_resolvable else None
        return sample

    # Comparator latch
    # It evaluates at every rising edge while cmp_en is high, sets cmp 5 ns after the first
    # evaluation at or past the model's decision time, counted from phi_ref's own rise, and phi_rst
    # clears it. The trim that the plates have injected since phi_rst opened shifts the input. An
    # auto-zero evaluation, cmp_en after phi_az rather than phi_in, decides once on the residual offset.
    def _comparator(self, previous, sample, now):
        if sample["phi_rst"] == 1:
            self.rundown = False
            self.crossed = False
            self.integrated = None
            self.reference_rise = None
        if sample["phi_rst"] == 0 and previous["phi_rst"] == 1:
            self.rest_plates = previous["trim_plate"] or 0
        if sample["phi_in"] == 1:
            self.integrated = "input"
        if sample["phi_az"] == 1:
            self.integrated = "autozero"
        word = plate_word(self.rest_plates, sample["trim_plate"] or 0)
        if sample["cmp_en"] == 1 and previous["cmp_en"] != 1:
            if self.integrated == "autozero":
                decision = self.decide(word)
                if self.open is not None:
                    self.open.decisions.append(int(decision))
                if decision:
                    start_soon(self._raise_cmp())
                return
            counts = 64 if sample["sel64"] == 1 else 1024
            self.decision = self.converter.decision_time(self.vin + self.residual(word), counts)
            self.rundown = True
            self.crossed = False
        if sample["cmp_en"] == 1 and self.rundown and not self.crossed and self.reference_rise is not None:
            if (now - self.reference_rise) / PERIOD * CLOCK_PERIOD >= self.decision:
                self.crossed = True
                start_soon(self._raise_cmp())

    # Log phi_ref's edges with their times, off the clock's edges too
    async def _watch_reference(self, trigger, value):
        while True:
            await trigger(self.dut.phi_ref)
            now = get_sim_time("step")
            self.reference_log.append((now, value))
            if value == 1:
                self.reference_rise = now

    async def _raise_cmp(self):
        await Timer(CMP_DELAY, "step")
        if self.dut.phi_rst.value != 1:
            self.dut.cmp.value = 1

    async def _clear_cmp(self):
        while True:
            await RisingEdge(self.dut.phi_rst)
            self.dut.cmp.value = 0

    # Check every rising edge
    async def _watch(self):
        await ReadOnly()
        previous = self.read()
        last_time = get_sim_time("step")
        while True:
            await RisingEdge(self.dut.clk)
            await ReadOnly()
            now = get_sim_time("step")
            self.edge += 1
            sample = self.read()
            self._comparator(previous, sample, now)
            self._check(previous, sample, last_time, now)
            previous = sample
            last_time = now

    # Count a violation once when it appears, not at every edge that it lasts
    def _flag(self, kind, condition, message):
        if condition and kind not in self.flags:
            self.flags.add(kind)
            self.fail(message)
        elif not condition:
            self.flags.discard(kind)

    def _check(self, previous, sample, last_time, now):
        state = " ".join(f"{name}={sample[name]}" for name in SIGNALS + BUSES)
        in_reset = self.rst_n.before(now + 1) == 0
        reset_seen = in_reset or self.rst_n.fell_within(last_time, now)
        if reset_seen:
            self.held = NO_WORD
            self.calibrated = False

        # Invariants
        self._flag("unknown", None in sample.values(), f"unknown output at {now / 1000:.0f} ns: {state}")
        switches = [sample[name] or 0 for name in ("phi_rst", "phi_in", "phi_ref", "phi_az")]
        self._flag("overlap", sum(switches) > 1, f"switches overlap at {now / 1000:.0f} ns: {state}")
        evaluating = (sample["cmp_en"] == 1 and sample["phi_ref"] == 0 and self.open is not None
                      and self.open.calibrates)
        late = (sample["cmp_en"] == 1 and previous["cmp_en"] == 0 and sample["phi_ref"] == 0
                and sample["sel64"] == 1 and self.integrated == "input")
        self._flag("cmp_en", sample["cmp_en"] != sample["phi_ref"] and not evaluating and not late,
                   f"cmp_en differs from phi_ref at {now / 1000:.0f} ns")
        calibrating = self.open is not None and self.open.calibrates
        self._flag("phi_az", sample["phi_az"] == 1 and not calibrating,
                   f"phi_az high outside a calibration at {now / 1000:.0f} ns")
        self._flag("busy_eoc", sample["busy"] == 1 and sample["eoc"] == 1, f"BUSY and EOC both high at {now / 1000:.0f} ns")
        idle = {name: sample[name] for name in ("phi_rst", "phi_in", "phi_ref", "phi_az")}
        self._flag("idle", sample["busy"] == 0 and idle != {"phi_rst": 1, "phi_in": 0, "phi_ref": 0, "phi_az": 0},
                   f"switches not idle while BUSY is low at {now / 1000:.0f} ns: {state}")
        resting = plates(self.held, False)
        self._flag("idle_plates", sample["busy"] == 0 and sample["trim_plate"] != resting,
                   f"trim_plate {sample['trim_plate']} while BUSY is low, at rest for word {signed(self.held)} "
                   f"it is {resting}, at {now / 1000:.0f} ns")
        for bus in ("code", "trim"):
            self._flag(f"{bus}_busy", sample["busy"] == 1 and sample[bus] != 0,
                       f"{bus.upper()} {sample[bus]} while BUSY at {now / 1000:.0f} ns")
            self._flag(f"{bus}_eoc", previous["eoc"] == 1 and sample["eoc"] == 1 and sample[bus] != previous[bus],
                       f"{bus.upper()} changed from {previous[bus]} to {sample[bus]} while EOC was high "
                       f"at {now / 1000:.0f} ns")

        # sel64 may move only while phi_rst is on, before and after the edge, or by RST_N
        if sample["sel64"] != previous["sel64"] and not reset_seen:
            if previous["phi_rst"] != 1 or sample["phi_rst"] != 1:
                self.fail(f"sel64 moved from {previous['sel64']} to {sample['sel64']} with phi_rst "
                          f"{previous['phi_rst']} then {sample['phi_rst']} at {now / 1000:.0f} ns")
            self.sel64_edges += 1
        if in_reset:
            wrong = {name: sample[name] for name, value in IDLE.items() if sample[name] != value}
            self._flag("reset", bool(wrong), f"outputs not idle in reset at {now / 1000:.0f} ns: {wrong}")

        # Synchronized START
        # The pin counts from the third edge after RST_N rises, and a conversion is due two edges
        # after the first edge that samples it high, unless BUSY is high then.
        self.reset_ok.append(self.rst_n.before(now) == 1)
        active = len(self.reset_ok) >= 3 and all(self.reset_ok[-3:])
        self.start_samples.append(self.start.before(now) if active else 0)
        samples = self.start_samples
        expect = (active and len(samples) >= 4 and samples[-3] == 1 and samples[-4] == 0
                  and previous["busy"] == 0 and not reset_seen)
        accepted = previous["busy"] == 0 and sample["busy"] == 1
        if previous["eoc"] == 1 and sample["eoc"] == 0 and not accepted and not reset_seen:
            self.fail(f"EOC fell without a START at {now / 1000:.0f} ns")
        if expect and not accepted:
            self.fail(f"START missed: BUSY stayed low at {now / 1000:.0f} ns")
        elif accepted and not expect:
            self.fail(f"BUSY rose without a synchronized START at {now / 1000:.0f} ns")
        if len(samples) > 8:
            del samples[:-8]
            del self.reset_ok[:-8]

        # Follow the open conversion
        if self.open is not None and reset_seen:
            self.log.info("    %s abandoned by reset", self.open.label)
            self.open = None
        if accepted:
            self._accept(sample, now)
        elif self.open is not None:
            conversion = self.open
            for name in TRACKED:
                if sample[name] != previous[name]:
                    conversion.seen[name].append((self.edge - conversion.accept, sample[name]))
            if sample["busy"] == 0:
                conversion.code = sample["code"]
                conversion.trim = sample["trim"]
                self._finish(conversion, now)
            elif self.edge - conversion.accept > conversion.end + 4:
                self.fail(f"{conversion.label}: BUSY still high {conversion.end + 4} clocks after START")
                self.open = None

    def _accept(self, sample, now):
        if self.open is not None:
            self.fail(f"{self.open.label}: a new conversion began before BUSY fell")
        counts = 64 if self.mode.before(now) == 1 else 1024

        # Follow the trim word: AZ = 0 clears it, the first AZ = 1 conversion after that finds it
        # The plates follow on the falling edge, so at the accepting edge they still rest for the word before.
        before = self.held
        calibrates = False
        if self.az.before(now) != 1:
            self.held = NO_WORD
            self.calibrated = False
        elif not self.calibrated:
            calibrates = True
            self.held = self.expected_word()
            self.calibrated = True
        word = self.held
        resting = plates(before, False)
        if sample["trim"] != 0 or sample["phi_az"] != 0 or sample["trim_plate"] != resting:
            self.fail(f"{self.label}: TRIM={sample['trim']} phi_az={sample['phi_az']} "
                      f"trim_plate={sample['trim_plate']} after START, expected 0, 0 and {resting}")

        vin = self.vin + self.residual(signed(applied(word, counts, self.lag_trim)))
        path = self.converter.p.paths[counts]
        decision = self.converter.decision_time(vin, counts)
        crossed = first_crossed(decision, LATE[counts])
        stop = max(crossed, 1) + 1
        rundown = min(stop, path.limit + 1)
        contract_code = stop - 2 if stop <= path.limit + 1 else path.limit
        code = self.expected_code(self.vin, counts, word)
        if contract_code != code:
            self.fail(f"{self.label}: the contract gives code {contract_code} and the model {code}")

        # A START already high when RST_N rose is timed from the release, whose synchronizer adds two clocks
        start_time = self.start.last_rise(now)
        release = self.rst_n.last_rise(now)
        from_release = release is not None and (start_time is None or start_time < release)
        if from_release:
            start_time = release
        self.open = Conversion(self.label, counts, vin, self.edge, start_time, code, path.runup_counts, rundown,
                               calibrates=calibrates, word=word, held_before=before, from_release=from_release,
                               lag_trim=self.lag_trim, accept_time=now)
        self.reference_log = [(time, value) for time, value in self.reference_log if time >= now]
        if sample["sel64"] != (1 if counts == 64 or calibrates else 0):
            self.fail(f"{self.label}: sel64={sample['sel64']} after START with MODE for {counts} counts"
                      + (" and a calibration" if calibrates else ""))
        if sample["eoc"] != 0 or sample["code"] != 0:
            self.fail(f"{self.label}: EOC={sample['eoc']} CODE={sample['code']} after START")

    def _finish(self, conversion, now):
        self.open = None
        before = self.failures
        expected = conversion.expected()
        for name in TRACKED:
            if conversion.seen[name] != expected[name]:
                self.fail(f"{conversion.label}: {name} changed at {conversion.seen[name]} clocks after START, "
                          f"expected {expected[name]}")
        seen = [(time, value) for time, value in self.reference_log if time >= conversion.accept_time]
        want = conversion.reference_edges()
        if seen != want:
            self.fail(f"{conversion.label}: phi_ref moved at {self.reference_times(seen, conversion)}, "
                      f"expected {self.reference_times(want, conversion)} clocks after START")
        self.reference_checks[conversion.counts] += 1
        if conversion.code != conversion.model_code:
            self.fail(f"{conversion.label}: CODE {conversion.code}, model {conversion.model_code} "
                      f"({conversion.counts} counts, vin {conversion.vin:.7f} V)")
        if conversion.trim != trim_bits(conversion.word):
            self.fail(f"{conversion.label}: TRIM {conversion.trim}, expected {trim_bits(conversion.word)} "
                      f"(word {signed(conversion.word)})")
        clocks = (now - conversion.start_time) / PERIOD if conversion.start_time is not None else math.inf
        allowed = conversion.calibration + conversion.runup + conversion.rundown + 22
        origin = "START"
        if conversion.from_release:
            allowed += RELEASE_CLOCKS
            origin = "RST_N release"
        if clocks > allowed:
            self.fail(f"{conversion.label}: {origin} to EOC took {clocks:.1f} clocks, allowed {allowed}")
        conversion.failures = self.failures - before
        self.conversions += 1

        ideal = self.converter.ideal_code(conversion.vin, conversion.counts)
        if 0 < ideal < self.converter.p.paths[conversion.counts].limit and conversion.code is not None:
            if conversion.code > ideal:
                self.directions["up"] += 1
            elif conversion.code < ideal:
                self.directions["down"] += 1
        verdict = "ok" if conversion.failures == 0 else f"{conversion.failures} mismatches"
        if conversion.calibrates:
            self.log.info("    %s: search decisions %s, TRIM %s (word %+d, offset %.2f mV)", conversion.label,
                          "".join(str(decision) for decision in conversion.decisions), conversion.trim,
                          signed(conversion.word), self.offset_mv)
        self.log.info("    %-28s %4d counts  vin %.6f V  code %4s  model %4d  run-down %4d  START to EOC %6.1f clocks  %s",
                      conversion.label, conversion.counts, conversion.vin, conversion.code, conversion.model_code,
                      conversion.rundown, clocks, verdict)
        self.records.put_nowait(conversion)

    @staticmethod
    def reference_times(edges, conversion):
        return [("rise" if value else "fall", (time - conversion.accept_time) / PERIOD) for time, value in edges]

    # Drive the inputs
    async def reset(self, clocks, offset=40_000):
        self.rst_n.set(0)
        await Timer(1, "ns")
        sample = self.read()
        wrong = {name: sample[name] for name, value in IDLE.items() if sample[name] != value}
        if wrong or sample["sel64"] is None:
            self.fail(f"outputs not idle 1 ns after RST_N fell: {wrong} sel64={sample['sel64']}")
        await self.release(clocks, offset)

    async def release(self, clocks, offset=40_000):
        for _ in range(clocks):
            await RisingEdge(self.dut.clk)
        await Timer(offset, "step")
        self.rst_n.set(1)
        for _ in range(4):
            await RisingEdge(self.dut.clk)
        await Timer(offset, "step")

    # Reset a stuck controller so that the later cases still run
    async def recover(self):
        self.log.info("    resetting the controller to go on")
        await self.after_edge(40_000)
        await self.reset(3)

    def prepare(self, vin, counts, label, az=None):
        self.vin = vin
        self.label = label
        self.mode.set(1 if counts == 64 else 0)
        if az is not None:
            self.az.set(az)

    async def pulse(self, width):
        self.start.set(1)
        await Timer(width, "step")
        self.start.set(0)

    async def convert(self, vin, counts, label, offset=30_000, width=2 * PERIOD, az=None):
        """Set the inputs, pulse START after the next edge and wait for the conversion to finish."""
        self.prepare(vin, counts, label, az)
        await self.after_edge(offset)
        await self.pulse(width)
        return await self.next_record(counts)

    async def next_record(self, counts=1024):
        limit = self.converter.p.paths[counts]
        timeout = (limit.runup_counts + limit.limit + 40 + CALIBRATION_CLOCKS) * PERIOD
        try:
            record = await with_timeout(self.records.get(), timeout, "step")
        except SimTimeoutError:
            self.fail(f"{self.label}: no conversion finished within {timeout // PERIOD} clocks")
            await self.recover()
            record = None

        # Leave the read-only phase before the caller drives an input
        await Timer(1, "ns")
        return record

    async def quiet(self, clocks):
        for _ in range(clocks):
            await RisingEdge(self.dut.clk)
        await Timer(30_000, "step")
        while not self.records.empty():
            record = self.records.get_nowait()
            self.fail(f"unexpected conversion {record.label}")

    def close(self):
        self.log.info("%s: %d conversions compared, %d failures, codes above the ideal %d, below %d, "
                      "%d sel64 edges checked", self.name, self.conversions, self.failures, self.directions["up"],
                      self.directions["down"], self.sel64_edges)
        self.log.info("%s: phi_ref timed in %d conversions of 64 counts (rise at the falling edge) and %d of "
                      "1024 counts (rise at the rising edge)", self.name, self.reference_checks[64],
                      self.reference_checks[1024])
        tally = os.environ.get("LOGIC_TALLY")
        if tally:
            with open(tally, "a") as handle:
                handle.write(json.dumps({"test": self.name, "conversions": self.conversions,
                                         "failures": self.failures}) + "\n")
        assert self.failures == 0, f"{self.failures} mismatches"
