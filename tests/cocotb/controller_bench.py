# dsadc controller bench

import random
from dataclasses import replace

import cocotb
from cocotb import start_soon
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, SimTimeoutError, Timer, with_timeout

from bench import PERIOD, RESET_CLOCKS, Bench
from model.converter import AGND, CLOCK_PERIOD, Converter, Parameters

SEED = 20
FULL_SCALE = AGND + 0.5
STATES = ("IDLE", "RESET", "HOLD", "RUNUP", "GAP", "RUNDOWN_FIRST", "RUNDOWN", "DONE")


def parameter_sets():
    ideal = Parameters.ideal()
    lag = 0.7 * CLOCK_PERIOD
    lagged = replace(ideal, opamp_gain=1000.0).with_path(1024, comparator_lag=lag).with_path(64, comparator_lag=lag)
    return [("ideal", ideal), ("lagged", lagged)]


def code_edge(converter, counts, code):
    """Input at which the model's code steps from code - 1 to code, by bisection."""
    low, high = AGND - 0.1, AGND + 0.6
    for _ in range(60):
        middle = 0.5 * (low + high)
        if converter.code(middle, counts) >= code:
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


async def follow(bench, vin, counts, label, actions):
    """Start a conversion and run each action at its clock after BUSY rises, 30 ns into that clock.

    An action gets the open conversion, so it can place itself by the expected phase lengths.
    """
    bench.prepare(vin, counts, label)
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
        converter = Converter(parameters)
        for counts, randoms, pairs in ((64, 16, 8), (1024, 4, 3)):
            vins = [rng.uniform(AGND, FULL_SCALE) for _ in range(randoms)]

            # Straddle some of the model's code steps by 1 uV
            for code in rng.sample(range(1, counts), pairs):
                edge = code_edge(converter, counts, code)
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
