# dsadc controller bench

import random
from dataclasses import replace

import cocotb
from cocotb import start_soon
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, SimTimeoutError, Timer, with_timeout

from bench import (AUTOZERO_CLOCKS, CALIBRATION_CLOCKS, CYCLE_CLOCKS, LATE, NO_WORD, PERIOD, RESET_CLOCKS, Bench,
                   plate_word, signed, trim_bits)
from model.converter import AGND, CLOCK_PERIOD, TRIM_LIMIT, Parameters

SEED = 20
FULL_SCALE = AGND + 0.5
STATES = ("IDLE", "RESET", "HOLD", "RUNUP", "GAP", "RUNDOWN_FIRST", "RUNDOWN", "DONE",
          "AUTOZERO_RESET", "AUTOZERO_HOLD", "AUTOZERO_INTEGRATE", "AUTOZERO_QUIET", "AUTOZERO_EVALUATE")

# Comparator offsets (mV) and the TRIM each must give, worked out by hand from the decision rule
TRIMS = {2.37: 64 | 24, -4.05: 40, 0.0: 0, 0.05: 64 | 1, -0.05: 0, 0.31: 64 | 4, -1.73: 17, -2.66: 26,
         7.5: 64 | 63, -8.0: 63, 20.0: 64 | 63, -20.0: 63, 6.05: 64 | 61, -6.05: 60}

# Offsets whose words sit at and near the trim's limits
LIMIT_OFFSETS = (7.5, 6.05, 0.0, -6.05, -8.0)


def parameter_sets():
    """The comparator's lags: half a clock in 1024-count mode, and a short one in 64-count mode.

    The controller supplies the half clock of the 64-count mode, so the ideal set has no lag there,
    and the model closes its reference switch that late.
    """
    ideal = Parameters.ideal().with_path(64, comparator_lag=0.0, reference_delay=LATE[64] * CLOCK_PERIOD)
    lag = 0.7 * CLOCK_PERIOD
    short = 0.1 * CLOCK_PERIOD
    lagged = replace(ideal, opamp_gain=1000.0).with_path(1024, comparator_lag=lag).with_path(64, comparator_lag=short)
    return [("ideal", ideal), ("lagged", lagged)]


def code_edge(bench, counts, code):
    """Input at which the expected code with AZ = 0 steps from code - 1 to code, by bisection."""
    low, high = AGND - 0.1, AGND + 0.6
    for _ in range(60):
        middle = 0.5 * (low + high)
        if bench.expected_code(middle, counts, NO_WORD) >= code:
            high = middle
        else:
            low = middle
    return high


async def begin(dut, name):
    sets = parameter_sets()
    bench = Bench(dut, name, sets[0][1])
    await bench.begin(sets[0][0])
    return bench, sets


async def at(offset):
    await Timer(offset - get_sim_time("step"), "step")


async def follow(bench, vin, counts, label, actions, az=None):
    """Start a conversion and run each action at its clock after BUSY rises, 30 ns into that clock.

    An action gets the open conversion, so it can place itself by the expected phase lengths.
    """
    bench.prepare(vin, counts, label, az)
    await bench.after_edge(30_000)
    start_soon(bench.pulse(2 * PERIOD))
    try:
        await with_timeout(RisingEdge(bench.dut.busy), 4 * PERIOD, "step")
    except SimTimeoutError:
        bench.fail(f"{label}: BUSY did not rise within 4 clocks of START")
        await bench.recover()
        return None
    accept = get_sim_time("step")
    await Timer(1, "ns")
    conversion = bench.open
    if conversion is None:
        bench.fail(f"{label}: BUSY rose but no conversion was opened")
        return None
    for clocks, action in sorted(((place(conversion), action) for place, action in actions), key=lambda item: item[0]):
        await at(accept + clocks * PERIOD + 30_000)
        await action(conversion)
    return conversion


@cocotb.test(timeout_time=15, timeout_unit="ms")
async def back_to_back(dut):
    """Conversions in both modes, each START one clock after the previous EOC."""
    rng = random.Random(SEED)
    bench, sets = await begin(dut, "back_to_back")
    for index, (name, parameters) in enumerate(sets):
        if index:
            bench.use(parameters, name)
        before = dict(bench.directions)
        for counts, randoms, pairs in ((64, 16, 8), (1024, 4, 3)):
            vins = [rng.uniform(AGND, FULL_SCALE) for _ in range(randoms)]

            # Straddle some of the model's code steps by 1 uV
            for code in rng.sample(range(1, counts), pairs):
                edge = code_edge(bench, counts, code)
                vins += [edge - 1e-6, edge + 1e-6]
            rng.shuffle(vins)
            for number, vin in enumerate(vins):
                await bench.convert(vin, counts, f"{name} {counts} #{number}")

        # Alternate the modes back to back
        for number in range(6):
            counts = 64 if number % 2 else 1024
            await bench.convert(rng.uniform(AGND, FULL_SCALE), counts, f"{name} alternating #{number}")

        up = bench.directions["up"] - before["up"]
        down = bench.directions["down"] - before["down"]
        bench.log.info("%s: %d codes above the ideal, %d below", name, up, down)
        if up == 0 or down == 0:
            bench.fail(f"{name}: only one rounding direction occurred ({up} up, {down} down)")
    bench.close()


@cocotb.test(timeout_time=3, timeout_unit="ms")
async def start_phases(dut):
    """START of exactly 2 clocks at phases across the clock period."""
    rng = random.Random(SEED + 1)
    bench, _ = await begin(dut, "start_phases")
    offsets = sorted({1, 1_000, 50_000, 99_000, 99_999, *range(7_000, 100_000, 7_000)})
    for counts, phases in ((64, offsets), (1024, (1, 50_000, 99_999))):
        for offset in phases:
            vin = rng.uniform(AGND, FULL_SCALE)
            await bench.convert(vin, counts, f"START at {offset / 1000:g} ns", offset=offset)
            await bench.quiet(3)
    bench.close()


async def hold_start(bench, vin, counts, label):
    """Raise START for a conversion of vin and leave it high."""
    bench.prepare(vin, counts, label)
    await bench.after_edge(20_000)
    bench.start.set(1)


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def start_held(dut):
    """START held high through a whole conversion and beyond starts exactly one conversion."""
    rng = random.Random(SEED + 2)
    bench, _ = await begin(dut, "start_held")
    for counts in (64, 1024):
        label = f"START held, {counts}"
        await hold_start(bench, rng.uniform(AGND, FULL_SCALE), counts, label)
        await bench.next_record(counts)
        await bench.quiet(60)
        if dut.eoc.value != 1:
            bench.fail(f"{label}: EOC fell while START stayed high")
        bench.log.info("    START still high 60 clocks after EOC, no second conversion")
        await bench.after_edge(45_000)
        bench.start.set(0)
        await bench.quiet(5)
        await bench.convert(rng.uniform(AGND, FULL_SCALE), counts, f"after held START, {counts}")
    bench.close()


@cocotb.test(timeout_time=4, timeout_unit="ms")
async def start_through_reset(dut):
    """START high while RST_N is released starts exactly one conversion, from idle, from reset and mid-conversion."""
    rng = random.Random(SEED + 6)
    bench, _ = await begin(dut, "start_through_reset")

    async def released(label, counts):
        record = await bench.next_record(counts)
        if record is None or record.label != label:
            bench.fail(f"{label}: no conversion after RST_N was released with START high")
        else:
            bench.log.info("    START high at the release started %s", label)
        await bench.quiet(40)
        if dut.busy.value != 0 or dut.eoc.value != 1:
            bench.fail(f"{label}: BUSY={dut.busy.value} EOC={dut.eoc.value} 40 clocks later with START still high")

    async def lower(counts, label):
        await bench.after_edge(45_000)
        bench.start.set(0)
        await bench.quiet(5)
        await bench.convert(rng.uniform(AGND, FULL_SCALE), counts, label)

    for counts in (64, 1024):

        # Idle with EOC high, START still high from the conversion it started
        label = f"START held, {counts}"
        await hold_start(bench, rng.uniform(AGND, FULL_SCALE), counts, label)
        await bench.next_record(counts)
        await bench.quiet(5)
        label = f"reset in idle, {counts}"
        bench.prepare(rng.uniform(AGND, FULL_SCALE), counts, label)
        await bench.after_edge(30_000)
        await bench.reset(3)
        await released(label, counts)
        await lower(counts, f"after reset in idle, {counts}")

        # START raised while RST_N is low
        label = f"raised in reset, {counts}"
        bench.prepare(rng.uniform(AGND, FULL_SCALE), counts, label)
        await bench.after_edge(30_000)
        bench.rst_n.set(0)
        await bench.after_edge(20_000)
        bench.start.set(1)
        await bench.release(2)
        await released(label, counts)
        await lower(counts, f"after raised in reset, {counts}")

        # RST_N in run-up of a conversion started by the same START
        label = f"START held, reset in run-up, {counts}"
        await hold_start(bench, AGND + 0.3, counts, label)
        for _ in range(RESET_CLOCKS + 10):
            await RisingEdge(dut.clk)
        await Timer(30_000, "step")
        label = f"reset in run-up, {counts}"
        bench.prepare(rng.uniform(AGND, FULL_SCALE), counts, label)
        await bench.reset(3)
        await released(label, counts)
        await lower(counts, f"after reset in run-up, {counts}")
    bench.close()


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def start_while_busy(dut):
    """START pulses while BUSY is high are ignored, up to the edge at which the code is stored."""
    rng = random.Random(SEED + 3)
    bench, _ = await begin(dut, "start_while_busy")

    async def pulse(conversion):
        start_soon(bench.pulse(2 * PERIOD))

    # Pulses in reset, hold, run-up, gap and run-down
    for counts in (64, 1024):
        phases = [(lambda c: 3, pulse),
                  (lambda c: RESET_CLOCKS, pulse),
                  (lambda c: RESET_CLOCKS + 1 + c.runup // 2, pulse),
                  (lambda c: RESET_CLOCKS + 1 + c.runup, pulse),
                  (lambda c: RESET_CLOCKS + 5 + c.runup, pulse)]
        await follow(bench, AGND + 0.3, counts, f"START pulses while BUSY, {counts}", phases)
        await bench.next_record(counts)
        await bench.quiet(5)

    # One pulse near the end, accepted only when its synchronized edge finds BUSY low
    for counts in (64, 1024):
        for before_end in (4, 3, 2, 1, 0):
            label = f"START {before_end} clock(s) before BUSY falls, {counts}"
            vin = rng.uniform(AGND + 0.05, FULL_SCALE)
            await follow(bench, vin, counts, label, [(lambda c, b=before_end: c.end - b, pulse)])
            await bench.next_record(counts)
            await Timer(4 * PERIOD, "step")
            if bench.open is not None:
                bench.log.info("    the pulse %d clock(s) before BUSY fell started a conversion", before_end)
                await bench.next_record(counts)
            else:
                bench.log.info("    the pulse %d clock(s) before BUSY fell was ignored", before_end)
            await bench.quiet(3)
    bench.close()


@cocotb.test(timeout_time=2, timeout_unit="ms")
async def mode_change(dut):
    """MODE toggled in every phase of a conversion; the mode latched at START stands."""
    rng = random.Random(SEED + 4)
    bench, _ = await begin(dut, "mode_change")

    async def toggle(conversion):
        bench.mode.set(1 - bench.mode.before(get_sim_time("step") + 1))

    phases = [(lambda c: 3, toggle),
              (lambda c: RESET_CLOCKS, toggle),
              (lambda c: RESET_CLOCKS + 1 + c.runup // 2, toggle),
              (lambda c: RESET_CLOCKS + 1 + c.runup, toggle),
              (lambda c: RESET_CLOCKS + 2 + c.runup, toggle),
              (lambda c: RESET_CLOCKS + 4 + c.runup, toggle),
              (lambda c: c.end - 1, toggle)]
    for counts in (64, 1024):
        for number in range(2):
            vin = rng.uniform(AGND + 0.1, FULL_SCALE)
            await follow(bench, vin, counts, f"MODE toggled, {counts} #{number}", phases[number:])
            await bench.next_record(counts)
    await bench.convert(AGND + 0.2, 64, "after MODE toggles")
    bench.close()


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def reset_every_state(dut):
    """RST_N asserted in every state, each followed by a checked conversion."""
    rng = random.Random(SEED + 5)
    bench, _ = await begin(dut, "reset_every_state")

    # Read the state register to show which state the reset hit
    async def assert_reset(target):
        seen = dut.state.value
        name = STATES[int(seen)] if seen.is_resolvable and int(seen) < len(STATES) else str(seen)
        bench.log.info("    RST_N low in %s", name)
        if name != target:
            bench.fail(f"RST_N meant for {target} fell in {name}")
        await bench.reset(3)

    # Idle, before any conversion and with EOC high
    await bench.after_edge(30_000)
    await assert_reset("IDLE")
    await bench.convert(AGND + 0.12, 64, "before reset in IDLE with EOC")
    await bench.after_edge(30_000)
    await assert_reset("IDLE")
    await bench.convert(AGND + 0.31, 64, "after reset in IDLE")

    # Every state of a conversion
    targets = [("RESET", lambda c: 5),
               ("HOLD", lambda c: RESET_CLOCKS),
               ("RUNUP", lambda c: RESET_CLOCKS + 1 + c.runup // 2),
               ("GAP", lambda c: RESET_CLOCKS + 1 + c.runup),
               ("RUNDOWN_FIRST", lambda c: RESET_CLOCKS + 2 + c.runup),
               ("RUNDOWN", lambda c: RESET_CLOCKS + 4 + c.runup),
               ("DONE", lambda c: c.end - 1)]
    for counts in (64, 1024):
        for target, place in targets:

            async def action(conversion, target=target):
                await assert_reset(target)

            await follow(bench, AGND + 0.25, counts, f"reset in {target}, {counts}", [(place, action)])
            await bench.quiet(2)
            vin = rng.uniform(AGND, FULL_SCALE)
            await bench.convert(vin, counts, f"after reset in {target}, {counts}")
    bench.close()


@cocotb.test(timeout_time=12, timeout_unit="ms")
async def input_range(dut):
    """Inputs below AGND, at the range ends and above full scale, up to the supply."""
    bench, sets = await begin(dut, "input_range")
    vins = (0.0, AGND - 0.1, AGND - 1e-6, AGND, AGND + 1e-6, FULL_SCALE - 1e-6, FULL_SCALE, FULL_SCALE + 1e-3,
            AGND + 0.6, 1.8, 1.98)
    for index, (name, parameters) in enumerate(sets):
        if index:
            bench.use(parameters, name)
        for counts in (64, 1024):
            for vin in vins:
                await bench.convert(vin, counts, f"{name} range {vin:.6f} V")
    bench.close()


def autozero(cycle, phase):
    """Clock after BUSY rises of a phase within an auto-zero cycle."""
    return cycle * CYCLE_CLOCKS + phase


def use_offset(bench, offset):
    bench.offset_mv = offset
    word = bench.expected_word()
    if trim_bits(word) != TRIMS[offset]:
        bench.fail(f"the bench expects TRIM {trim_bits(word)} for {offset} mV, the table {TRIMS[offset]}")
    bench.log.info("    comparator offset %+.2f mV, expected word %+d, TRIM %d", offset, signed(word), TRIMS[offset])


def expect_calibration(bench, record, label, calibrates=True):
    if record is None:
        return
    if record.calibrates != calibrates:
        bench.fail(f"{label}: the bench expected {'a' if calibrates else 'no'} calibration")
    want = TRIMS[bench.offset_mv] if calibrates or bench.calibrated else 0
    if record.trim != want:
        bench.fail(f"{label}: TRIM {record.trim}, expected {want}")


@cocotb.test(timeout_time=10, timeout_unit="ms")
async def calibration(dut):
    """The first AZ conversion after RST_N and after an AZ = 0 conversion finds the word, the next holds it."""
    bench, _ = await begin(dut, "calibration")
    for offset in (2.37, -4.05, 0.0, 0.05, -0.05, 0.31):
        use_offset(bench, offset)
        await bench.after_edge(30_000)
        await bench.reset(3)
        label = f"after RST_N, {offset:+.2f} mV"
        expect_calibration(bench, await bench.convert(AGND + 0.2, 64, label, az=1), label)
        label = f"held, {offset:+.2f} mV"
        expect_calibration(bench, await bench.convert(AGND + 0.2, 1024, label, az=1), label, False)
        label = f"AZ = 0, {offset:+.2f} mV"
        expect_calibration(bench, await bench.convert(AGND + 0.2, 1024, label, az=0), label, False)
        label = f"after AZ = 0, {offset:+.2f} mV"
        expect_calibration(bench, await bench.convert(AGND + 0.2, 1024, label, az=1), label)
    bench.close()


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def held_word(dut):
    """Back-to-back AZ conversions of one input give one code and one word in each mode."""
    bench, _ = await begin(dut, "held_word")
    use_offset(bench, -1.73)
    vin = AGND + 0.2137
    for counts, number in ((64, 10), (1024, 4)):
        codes, trims = set(), set()
        for index in range(number):
            record = await bench.convert(vin, counts, f"constant input, {counts} #{index}", az=1)
            if record is not None:
                codes.add(record.code)
                trims.add(record.trim)
        bench.log.info("    %d counts: codes %s, TRIM %s", counts, sorted(codes), sorted(trims))
        if len(codes) != 1 or trims != {TRIMS[-1.73]}:
            bench.fail(f"{counts} counts: codes {sorted(codes)} and TRIM {sorted(trims)} over one constant input")
    bench.close()


@cocotb.test(timeout_time=4, timeout_unit="ms")
async def saturation(dut):
    """Offsets beyond the trim range give a word of +63 or -63."""
    bench, _ = await begin(dut, "saturation")
    for offset in (7.5, -8.0, 20.0, -20.0):
        use_offset(bench, offset)
        await bench.after_edge(30_000)
        await bench.reset(3)
        label = f"saturated, {offset:+.2f} mV"
        expect_calibration(bench, await bench.convert(AGND + 0.3, 64, label, az=1), label)
        label = f"saturated and held, {offset:+.2f} mV"
        expect_calibration(bench, await bench.convert(AGND + 0.3, 64, label, az=1), label, False)
    bench.close()


@cocotb.test(timeout_time=4, timeout_unit="ms")
async def start_in_calibration(dut):
    """START pulses during a calibration and its conversion are ignored, and so is START held throughout."""
    bench, _ = await begin(dut, "start_in_calibration")
    use_offset(bench, 2.37)

    async def pulse(conversion):
        start_soon(bench.pulse(2 * PERIOD))

    phases = [(lambda c: autozero(0, 3), pulse),
              (lambda c: autozero(0, RESET_CLOCKS), pulse),
              (lambda c: autozero(1, 40), pulse),
              (lambda c: autozero(2, RESET_CLOCKS + 1 + AUTOZERO_CLOCKS + 1), pulse),
              (lambda c: autozero(3, CYCLE_CLOCKS - 1), pulse),
              (lambda c: autozero(6, CYCLE_CLOCKS - 2), pulse),
              (lambda c: CALIBRATION_CLOCKS + 3, pulse),
              (lambda c: CALIBRATION_CLOCKS + RESET_CLOCKS + 1 + c.runup // 2, pulse)]
    for counts in (64, 1024):
        await bench.after_edge(30_000)
        await bench.reset(3)
        label = f"START pulses in calibration, {counts}"
        await follow(bench, AGND + 0.3, counts, label, phases, az=1)
        expect_calibration(bench, await bench.next_record(counts), label)
        await bench.quiet(5)

    # START held high from before the calibration to well after EOC
    await bench.after_edge(30_000)
    await bench.reset(3)
    label = "START held through calibration"
    bench.prepare(AGND + 0.3, 64, label, 1)
    await bench.after_edge(20_000)
    bench.start.set(1)
    expect_calibration(bench, await bench.next_record(64), label)
    await bench.quiet(20)
    await bench.after_edge(45_000)
    bench.start.set(0)
    await bench.quiet(5)
    label = "after START held through calibration"
    expect_calibration(bench, await bench.convert(AGND + 0.3, 64, label), label, False)
    bench.close()


@cocotb.test(timeout_time=12, timeout_unit="ms")
async def reset_in_calibration(dut):
    """RST_N in every auto-zero state and in the conversion that follows, each followed by a new calibration."""
    bench, _ = await begin(dut, "reset_in_calibration")
    use_offset(bench, -2.66)

    async def assert_reset(target):
        seen = dut.state.value
        name = STATES[int(seen)] if seen.is_resolvable and int(seen) < len(STATES) else str(seen)
        bench.log.info("    RST_N low in %s", name)
        if name != target:
            bench.fail(f"RST_N meant for {target} fell in {name}")
        await bench.reset(3)

    quiet = RESET_CLOCKS + 1 + AUTOZERO_CLOCKS
    targets = [("AUTOZERO_RESET", lambda c: autozero(0, 5)),
               ("AUTOZERO_HOLD", lambda c: autozero(0, RESET_CLOCKS)),
               ("AUTOZERO_INTEGRATE", lambda c: autozero(0, RESET_CLOCKS + 1 + 30)),
               ("AUTOZERO_QUIET", lambda c: autozero(0, quiet + 2)),
               ("AUTOZERO_EVALUATE", lambda c: autozero(0, CYCLE_CLOCKS - 1)),
               ("AUTOZERO_RESET", lambda c: autozero(2, 0)),
               ("AUTOZERO_HOLD", lambda c: autozero(3, RESET_CLOCKS)),
               ("AUTOZERO_INTEGRATE", lambda c: autozero(4, RESET_CLOCKS + 1 + AUTOZERO_CLOCKS - 1)),
               ("AUTOZERO_QUIET", lambda c: autozero(5, quiet)),
               ("AUTOZERO_EVALUATE", lambda c: autozero(6, CYCLE_CLOCKS - 1)),
               ("RESET", lambda c: CALIBRATION_CLOCKS + 1),
               ("HOLD", lambda c: CALIBRATION_CLOCKS + RESET_CLOCKS),
               ("RUNUP", lambda c: CALIBRATION_CLOCKS + RESET_CLOCKS + 1 + c.runup // 2),
               ("GAP", lambda c: CALIBRATION_CLOCKS + RESET_CLOCKS + 1 + c.runup),
               ("RUNDOWN", lambda c: CALIBRATION_CLOCKS + RESET_CLOCKS + 4 + c.runup),
               ("DONE", lambda c: c.end - 1)]
    for counts in (64, 1024):
        for target, place in targets:
            if counts == 1024 and target.startswith("AUTOZERO"):
                continue

            async def action(conversion, target=target):
                await assert_reset(target)

            await follow(bench, AGND + 0.25, counts, f"reset in {target}, {counts}", [(place, action)], az=1)
            await bench.quiet(2)
            label = f"after reset in {target}, {counts}"
            expect_calibration(bench, await bench.convert(AGND + 0.25, counts, label), label)

            # Clear the word for the next round
            label = f"clearing after {target}, {counts}"
            expect_calibration(bench, await bench.convert(AGND + 0.25, counts, label, az=0), label, False)
            bench.az.set(1)
    bench.close()


@cocotb.test(timeout_time=6, timeout_unit="ms")
async def mode_and_autozero(dut):
    """MODE and AZ changed between conversions, and toggled within them, where only START latches them."""
    bench, _ = await begin(dut, "mode_and_autozero")
    use_offset(bench, -2.66)
    sequence = ((1, 64, True), (1, 1024, False), (1, 64, False), (0, 1024, False), (0, 64, False),
                (1, 1024, True), (1, 1024, False), (0, 64, False), (1, 64, True), (1, 1024, False))
    for number, (az, counts, calibrates) in enumerate(sequence):
        label = f"AZ {az}, {counts} #{number}"
        record = await bench.convert(AGND + 0.17, counts, label, az=az)
        expect_calibration(bench, record, label, calibrates)

    # Toggle AZ and MODE inside conversions
    async def toggle(conversion):
        now = get_sim_time("step") + 1
        bench.az.set(1 - bench.az.before(now))
        bench.mode.set(1 - bench.mode.before(now))

    bench.az.set(0)
    await bench.convert(AGND + 0.17, 64, "clearing before toggles")
    phases = [(lambda c: autozero(1, 30), toggle),
              (lambda c: autozero(4, CYCLE_CLOCKS - 1), toggle),
              (lambda c: CALIBRATION_CLOCKS + 2, toggle),
              (lambda c: c.end - RESET_CLOCKS, toggle)]
    for counts in (64, 1024):
        label = f"AZ and MODE toggled in calibration, {counts}"
        await follow(bench, AGND + 0.17, counts, label, phases, az=1)
        expect_calibration(bench, await bench.next_record(counts), label)
        label = f"AZ and MODE toggled while held, {counts}"
        await follow(bench, AGND + 0.17, counts, label, [(lambda c: RESET_CLOCKS + 5, toggle),
                                                           (lambda c: c.end - 2, toggle)], az=1)
        expect_calibration(bench, await bench.next_record(counts), label, False)
        label = f"AZ = 0 after toggles, {counts}"
        expect_calibration(bench, await bench.convert(AGND + 0.17, counts, label, az=0), label, False)
    bench.close()


@cocotb.test(timeout_time=6, timeout_unit="ms")
async def autozero_off(dut):
    """With AZ = 0 the conversions see the whole offset, phi_az and the plates stay low and TRIM reads 0."""
    bench, _ = await begin(dut, "autozero_off")
    use_offset(bench, 2.37)
    rng = random.Random(SEED + 7)
    for counts in (64, 1024):
        for number in range(3):
            label = f"AZ = 0, {counts} #{number}"
            expect_calibration(bench, await bench.convert(rng.uniform(AGND, FULL_SCALE), counts, label, az=0),
                               label, False)

    # Calibrate, then go back to AZ = 0 at once
    await bench.convert(AGND + 0.2, 64, "calibrated before AZ = 0", az=1)
    for counts in (64, 1024):
        label = f"AZ = 0 after a calibration, {counts}"
        expect_calibration(bench, await bench.convert(AGND + 0.2, counts, label, az=0), label, False)
    bench.close()


@cocotb.test(timeout_time=8, timeout_unit="ms")
async def lag_trim(dut):
    """The plates carry the held word and the lag trim in 64-count conversions, and the word alone in 1024-count ones."""
    bench, _ = await begin(dut, "lag_trim")
    readings = {}

    async def read_rest(conversion):
        readings["rest"] = int(dut.trim_plate.value)

    async def read_moved(conversion):
        readings["moved"] = int(dut.trim_plate.value)

    places = [(lambda c: c.calibration + 5, read_rest),
              (lambda c: c.calibration + RESET_CLOCKS + 1 + c.runup // 2, read_moved)]
    for offset in LIMIT_OFFSETS:
        use_offset(bench, offset)
        word = signed(bench.expected_word())
        await bench.after_edge(30_000)
        await bench.reset(3)
        for counts, az, calibrates in ((64, 1, True), (1024, 1, False), (64, 1, False), (64, 0, False),
                                       (1024, 0, False)):
            held = word if az else 0
            label = f"word {held:+d}, {counts} counts" if az else f"AZ = 0 after word {word:+d}, {counts} counts"
            readings.clear()
            await follow(bench, AGND + 0.2, counts, label, places, az=az)
            expect_calibration(bench, await bench.next_record(counts), label, calibrates)

            # Compare the plates in reset and in run-up with the word and the lag trim
            want = max(-TRIM_LIMIT, min(TRIM_LIMIT, held + (bench.lag_trim if counts == 64 else 0)))
            want_rest, want_moved = (want, 0) if want > 0 else (0, -want)
            rest, moved = readings.get("rest"), readings.get("moved")
            if rest is None or moved is None:
                bench.fail(f"{label}: the plates were not read")
                continue
            bench.log.info("    %s: plates rest at %d and move to %d, a word of %+d (expected %+d)", label, rest,
                           moved, plate_word(rest, moved), want)
            if (rest, moved) != (want_rest, want_moved):
                bench.fail(f"{label}: plates rest at {rest} and move to {moved}, expected {want_rest} and "
                           f"{want_moved} for word {held:+d} and lag trim {bench.lag_trim:+d}")
    bench.close()
