import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from coctile.loopmodel import GAIN_PUMP_CODE, KVCO_CODES, TARGET_BANDWIDTH_HZ, pump_code

from .harness import PERIOD_PS, cases

LSB = 0.14 / 63
REFERENCE = 250e6
COUNT_CYCLES = 256


def python_rule(kvco_counts, gain_half_lsb, ratio=12):
    """The model's rule on what the logic measured: counts over 256 cycles and the SAR's rise in half LSBs."""
    span = (KVCO_CODES[1] - KVCO_CODES[0]) * LSB
    kvco = kvco_counts * ratio * REFERENCE / COUNT_CYCLES / span
    per_code = gain_half_lsb / 2 * LSB / GAIN_PUMP_CODE
    return pump_code(kvco, per_code, ratio, TARGET_BANDWIDTH_HZ)


@cocotb.test()
async def rule_matches_the_model(dut):
    grid = cases()["pump_rule"]
    cocotb.start_soon(Clock(dut.clock, PERIOD_PS, unit="ps").start())
    dut.reset_n.value = 0
    dut.start.value = 0
    dut.interpolate.value = 0
    dut.low.value = 0
    dut.high.value = 0
    dut.gain.value = 0
    await RisingEdge(dut.clock)
    await RisingEdge(dut.clock)
    dut.reset_n.value = 1
    misses = []
    checked = 0
    for counts in range(grid["counts"][0], grid["counts"][1] + 1, grid["counts"][2]):
        for gain in range(grid["gain"][0], grid["gain"][1] + 1, grid["gain"][2]):
            await RisingEdge(dut.clock)
            await Timer(1000, unit="ps")
            dut.high.value = counts
            dut.gain.value = gain
            dut.start.value = 1
            await RisingEdge(dut.clock)
            await Timer(1000, unit="ps")
            dut.start.value = 0
            for _ in range(40):
                await RisingEdge(dut.clock)
                if int(dut.done.value):
                    break
            else:
                misses.append(f"no result for {counts} counts and {gain} half LSBs")
                continue
            await Timer(1000, unit="ps")
            got, wanted = int(dut.code.value), python_rule(counts, gain)
            checked += 1
            if got != wanted:
                misses.append(f"{counts} counts, {gain} half LSBs: logic {got}, model {wanted}")
    dut._log.info(f"pump rule: {checked} points, {len(misses)} misses")
    assert checked > 100
    assert not misses, "; ".join(misses[:10])
