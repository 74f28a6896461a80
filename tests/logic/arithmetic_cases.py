import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from coctile import driftrule
from coctile.loopmodel import GAIN_PUMP_CODE, KVCO_CODES, TARGET_BANDWIDTH_HZ, pump_code

from .harness import PERIOD_PS, cases

LSB = 0.14 / 63
REFERENCE = 250e6
COUNT_CYCLES = 256
INTERPOLATION, PUMP_RULE, SLOPES, WALK = range(4)
CONSTANT_PORTS = {"slope": "slope_base", "slope_per_code": "slope_per_code", "slope_per_band": "slope_per_band",
                  "slope_per_reading": "slope_per_reading", "curve": "curve_base", "curve_per_code": "curve_per_code",
                  "curve_per_band": "curve_per_band"}
# widths of the unit's constant ports, as rtl/drift_rule.sv gives them
CONSTANT_BITS = {"slope": 20, "slope_per_code": 16, "slope_per_band": 16, "slope_per_reading": 16, "curve": 16,
                 "curve_per_code": 16, "curve_per_band": 16}


def python_rule(kvco_counts, gain_half_lsb, ratio=12):
    """The model's rule on what the logic measured: counts over 256 cycles and the SAR's rise in half LSBs."""
    span = (KVCO_CODES[1] - KVCO_CODES[0]) * LSB
    kvco = kvco_counts * ratio * REFERENCE / COUNT_CYCLES / span
    per_code = gain_half_lsb / 2 * LSB / GAIN_PUMP_CODE
    return pump_code(kvco, per_code, ratio, TARGET_BANDWIDTH_HZ)


async def begin(dut):
    cocotb.start_soon(Clock(dut.clock, PERIOD_PS, unit="ps", impl="gpi").start())
    dut.reset_n.value = 0
    for name in ("start", "abort", "operation", "low", "high", "gain", "reference_code", "reference_band",
                 "reference_reading", "reading", "entry_slope", "entry_curve", *CONSTANT_PORTS.values()):
        getattr(dut, name).value = 0
    await RisingEdge(dut.clock)
    await RisingEdge(dut.clock)
    dut.reset_n.value = 1


async def run(dut, operation, limit=60, abort_after=None):
    """Starts an operation and waits for done; (slope at the store cycle, done's outputs) or None."""
    await RisingEdge(dut.clock)
    await Timer(1000, unit="ps")
    dut.operation.value = operation
    dut.start.value = 1
    await RisingEdge(dut.clock)
    await Timer(1000, unit="ps")
    dut.start.value = 0
    slope = None
    for cycle in range(limit):
        if abort_after is not None and cycle == abort_after:
            dut.abort.value = 1
            await RisingEdge(dut.clock)
            await Timer(1000, unit="ps")
            dut.abort.value = 0
            return None
        if int(dut.sloped.value):
            slope = dut.slope.value.to_signed()
        if int(dut.done.value):
            return slope, dut.curve.value.to_signed(), dut.corrected.value.to_signed()
        await RisingEdge(dut.clock)
        await Timer(1000, unit="ps")
    return None


def set_constants(dut, constants):
    for name, port in CONSTANT_PORTS.items():
        getattr(dut, port).value = getattr(constants, name) % (1 << CONSTANT_BITS[name])


@cocotb.test()
async def rule_matches_the_model(dut):
    grid = cases()["pump_rule"]
    await begin(dut)
    misses = []
    checked = 0
    for counts in range(grid["counts"][0], grid["counts"][1] + 1, grid["counts"][2]):
        for gain in range(grid["gain"][0], grid["gain"][1] + 1, grid["gain"][2]):
            dut.high.value = counts
            dut.gain.value = gain
            if await run(dut, PUMP_RULE, 40) is None:
                misses.append(f"no result for {counts} counts and {gain} half LSBs")
                continue
            got, wanted = int(dut.code.value), python_rule(counts, gain)
            checked += 1
            if got != wanted:
                misses.append(f"{counts} counts, {gain} half LSBs: logic {got}, model {wanted}")
    dut._log.info(f"pump rule: {checked} points, {len(misses)} misses")
    assert checked > 100
    assert not misses, "; ".join(misses[:10])


@cocotb.test()
async def drift_rule_matches_the_reference(dut):
    """Slopes, curvatures and corrected codes against coctile.driftrule, on the table's constants and on constants
    at the ports' limits, where the slope and the curvature saturate."""
    case = cases()["drift_rule"]
    generator = random.Random(case["seed"])
    table = driftrule.load()
    await begin(dut)
    points = []
    for ratio in driftrule.RATIOS:
        for _ in range(case["points_per_ratio"]):
            points.append((table[ratio], generator.randrange(8), generator.randrange(64), generator.randrange(64)))
        points.append((table[ratio], 7, 63, 0))
        points.append((table[ratio], 0, 0, 63))
    for _ in range(case["limit_points"]):
        extreme = {name: generator.choice((-1, 1)) * generator.randrange(1 << (bits - 2), 1 << (bits - 1))
                   for name, bits in CONSTANT_BITS.items()}
        points.append((driftrule.Constants(**extreme), generator.randrange(8), generator.randrange(64),
                       generator.randrange(64)))
    misses = []
    checked = 0
    for constants, band, code, reading in points:
        set_constants(dut, constants)
        dut.reference_band.value = band
        dut.reference_code.value = code
        dut.reference_reading.value = reading
        found = await run(dut, SLOPES)
        wanted = driftrule.slopes(constants, band, code, reading)
        checked += 1
        if found is None or (found[0], found[1]) != wanted:
            misses.append(f"{constants} b {band} c {code} q {reading}: logic {found}, reference {wanted}")
            continue
        slope, curve = wanted
        for now in (0, 63, generator.randrange(64)):
            dut.entry_slope.value = slope % (1 << 13)
            dut.entry_curve.value = curve % (1 << 9)
            dut.reading.value = now
            found = await run(dut, WALK)
            wanted = driftrule.corrected(code, reading, slope, curve, now)
            checked += 1
            if found is None or found[2] != wanted:
                misses.append(f"walk c {code} q {reading} slope {slope} curve {curve} r {now}: logic {found}, "
                              f"reference {wanted}")
    # the fields' limits, and a walk aborted midway leaves nothing behind
    for slope in (4095, -4096):
        for curve in (255, -256):
            for code, reading, now in ((0, 0, 63), (63, 63, 0), (0, 63, 0), (63, 0, 63)):
                dut.entry_slope.value = slope % (1 << 13)
                dut.entry_curve.value = curve % (1 << 9)
                dut.reference_code.value = code
                dut.reference_reading.value = reading
                dut.reading.value = 40
                assert await run(dut, WALK, abort_after=6) is None
                dut.reading.value = now
                found = await run(dut, WALK)
                wanted = driftrule.corrected(code, reading, slope, curve, now)
                checked += 1
                if found is None or found[2] != wanted:
                    misses.append(f"walk at the limits c {code} q {reading} slope {slope} curve {curve} r {now}: "
                                  f"logic {found}, reference {wanted}")
    saturated = sum(1 for constants, band, code, reading in points
                    if abs(driftrule.slopes(constants, band, code, reading)[0]) >= 4095)
    dut._log.info(f"drift rule: {checked} points, {saturated} slopes at the field's limit, {len(misses)} misses")
    assert saturated > 0
    assert not misses, "; ".join(misses[:10])
