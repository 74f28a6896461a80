import random
from dataclasses import replace

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from coctile.loopmodel import COUNT_CYCLES, KVCO_CODES, REQUEST_CYCLES, calibrate, lock_level, pump_code

from .harness import CTRL, LOCKCFG, PERIOD_PS, STATUS, TABLE, Bench, cases, ctrl, entry_fields, parameters

CASES = cases()


def corner_parameters(name):
    return parameters(CASES["corners"][name])


def model_table(chosen):
    table = {}
    for ratio in range(6, 13):
        entry = calibrate(chosen, ratio)
        table[ratio] = (entry.band, entry.dac_code, entry.pump_code)
    return table


def every_ordered_hop(first):
    """A walk through every ordered pair of ratios once, from first (an Euler circuit of the complete graph)."""
    left = {ratio: [other for other in range(6, 13) if other != ratio] for ratio in range(6, 13)}
    stack, walk = [first], []
    while stack:
        here = stack[-1]
        if left[here]:
            stack.append(left[here].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


async def begin(dut, chosen, table=None, ratio=12, ring_alive=True):
    """Reset; with a table, software writes it under manual override and asks for ratio."""
    bench = Bench(dut, chosen, ring_alive)
    await bench.start()
    if table is not None:
        await bench.write(CTRL, ctrl(ratio=ratio, override=True))
        await bench.load_table(table)
        await bench.write(CTRL, ctrl(ratio=ratio, override=True))
    return bench


def locked_now(bench):
    return bool(int(bench.dut.locked.value))


async def lock(bench, limit):
    spent = await bench.until(locked_now, limit)
    assert spent is not None, f"no lock within {limit} cycles"
    return spent


def divided_rate(bench):
    values, response = bench.record
    return response.frequency / values["ratio"] / 250e6


def pump_codes(chosen, entry):
    """The model's pump code with the Kvco count one either way, since a window that opens at an arbitrary
    divided-clock phase counts the floor or one more."""
    span = chosen.tap(KVCO_CODES[1]) - chosen.tap(KVCO_CODES[0])
    counts = round(entry.kvco * COUNT_CYCLES * span / (entry.ratio * chosen.fref))
    return {pump_code(entry.kvco * (counts + step) / counts, entry.icp_r1_per_code, entry.ratio)
            for step in (-1, 0, 1)}


async def calibration_case(dut, name, every):
    """Calibration from reset, with STATUS polled every `every` cycles until it leaves 2."""
    chosen = corner_parameters(name)
    bench = Bench(dut, chosen)
    await bench.start()
    touched = []
    last = {}

    # calibration writes only the entry of the ratio in hand; its own captures reach no other entry
    def watch(b):
        codes = str(b.dut.registers.dac.value)
        if last and int(str(b.dut.control.calibrating.value) == "1"):
            index = int(b.dut.control.index.value)
            for entry in range(7):
                field = slice(36 - 6 * entry, 42 - 6 * entry)
                if entry != index and codes[field] != last["codes"][field]:
                    touched.append((b.cycle, entry + 6, index + 6))
        last["codes"] = codes

    bench.hooks.append(watch)
    reads, writes = await poll_calibration(bench, every, CASES["calibration"]["cycles"])
    polled = calibration_poll_misses(reads, writes, every)
    dut._log.info(f"status poll from reset every {every}: {len(reads)} reads, state {reads[-1][1]['state']} "
                  f"at cycle {reads[-1][0]}")
    spent = bench.cycle + await lock(bench, CASES["calibration"]["cycles"])
    bench.hooks.clear()
    assert not polled, "; ".join(polled)
    assert not touched, f"calibration changed other entries (cycle, entry, ratio in hand): {touched[:5]}"
    dut._log.info(f"calibration at {name}: {spent} cycles from reset to lock at N = 12")
    found = await bench.table()
    expected = {ratio: calibrate(chosen, ratio) for ratio in range(6, 13)}
    misses = []
    for ratio, entry in expected.items():
        got = found[ratio]
        if not got["valid"] or got["stale"] or got["band"] != entry.band or got["pump"] not in pump_codes(chosen, entry) \
                or abs(got["dac"] - entry.dac_code) > 1:
            misses.append(f"N = {ratio}: logic {got}, model band {entry.band} dac {entry.dac_code} "
                          f"pump {entry.pump_code}")
    assert not misses, "; ".join(misses)
    assert int(dut.ratio.value) == 12 and abs(divided_rate(bench) - 1) < 1e-3
    for ratio in range(6, 13):
        dut._log.info(f"entry {name} N = {ratio}: {found[ratio]}")
    status = await bench.status()
    assert status["valid"] == 127 and not status["calibration_failed"] and not status["loss_of_lock"]
    bench.check()


@cocotb.test()
async def calibration_tt(dut):
    await calibration_case(dut, "tt", every=1)


@cocotb.test()
async def calibration_ss(dut):
    await calibration_case(dut, "ss", every=100)


@cocotb.test()
async def calibration_ff(dut):
    await calibration_case(dut, "ff", every=100)


async def refused_case(dut, chosen, case):
    """Calibration marks the case's ratios invalid alone, refuses the request for one and locks at the fallback."""
    for ratio in range(6, 13):
        try:
            calibrate(chosen, ratio)
            reachable = True
        except ValueError:
            reachable = False
        assert reachable == (ratio not in case["invalid"]), f"the model itself gives N = {ratio} {reachable}"
    bench = await begin(dut, chosen, ratio=case["invalid"][0])
    await bench.write(CTRL, ctrl(ratio=case["invalid"][0]))
    finished = await bench.until(lambda b: int(b.dut.control.calibrating.value) == 0
                                 and int(b.dut.control.calibration_pending.value) == 0, case["cycles"])
    assert finished is not None, "calibration did not finish"
    await bench.cycles(20)
    found = await bench.table()
    status = await bench.status()
    for ratio in range(6, 13):
        assert found[ratio]["valid"] == (ratio not in case["invalid"]), f"N = {ratio}: {found[ratio]}"
    assert status["calibration_failed"], "the request for an invalid ratio was not refused"
    assert not locked_now(bench) and int(dut.pfd_rst.value) and int(dut.div_rst.value)
    await bench.write(STATUS, 1 << 7)
    await bench.write(CTRL, ctrl(ratio=case["fallback"]))
    await lock(bench, 600)
    assert abs(divided_rate(bench) - 1) < 1e-3
    bench.check()


@cocotb.test()
async def unreachable_ratio(dut):
    case = CASES["unreachable"]
    base = corner_parameters(case["corner"])
    chosen = replace(base, bands=[[value * case["scale"] for value in band] for band in base.bands])
    await refused_case(dut, chosen, case)


@cocotb.test()
async def midway_target(dut):
    case = CASES["midway"]
    slope = case["slope_hz_per_v"]
    centres = [value * 1e9 for value in case["centres_ghz"]]
    window = 0.46 - 0.32
    chosen = replace(corner_parameters(case["corner"]),
                     bands=[[slope, centre - slope * 0.39] for centre in centres])
    overlap = (centres[2] + slope * window / 2 - (centres[1] - slope * window / 2)) / (slope * window)
    assert abs(overlap - case["overlap"]) < 0.005, f"bands 1 and 2 overlap {overlap:.1%}"
    await refused_case(dut, chosen, case)


@cocotb.test()
async def dead_ring(dut):
    case = CASES["dead_ring"]
    bench = await begin(dut, corner_parameters(case["corner"]), ring_alive=False)
    failed = await bench.until(lambda b: int(b.dut.control.set_calibration_failed.value) == 1, case["cycles"])
    assert failed is not None, f"no calibration failure within {case['cycles']} cycles"
    dut._log.info(f"dead ring: calibration failed {failed} cycles after reset")
    await bench.cycles(40)
    status = await bench.status()
    assert status["calibration_failed"] and status["state"] == 6 and status["valid"] == 0
    assert not locked_now(bench) and int(dut.pfd_rst.value) and int(dut.div_rst.value)
    bench.check()


@cocotb.test()
async def every_hop(dut):
    case = CASES["hops"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    bench = await begin(dut, chosen, table, case["first"])
    await lock(bench, case["lock_cycles"])
    walk = every_ordered_hop(case["first"])
    assert len(walk) == 43
    slow = []
    for target in walk[1:]:
        await bench.write(CTRL, ctrl(ratio=target, override=True))
        released = await bench.until(lambda b: b.record[1].mode != "released", 40)
        assert released is not None, f"the hop to {target} never held the loop"
        spent = await lock(bench, case["lock_cycles"])
        assert int(dut.ratio.value) == target and int(dut.band.value) == table[target][0]
        assert abs(divided_rate(bench) - 1) < 1e-3, f"locked at N = {target} off frequency"
        slow.append(spent)
    dut._log.info(f"hops: longest {max(slow)} cycles from the request to lock")
    bench.check()


@cocotb.test()
async def drift_while_locked(dut):
    case = CASES["drift"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    bench = await begin(dut, chosen, table, case["ratio"])
    await lock(bench, 600)
    await bench.cycles(100)
    before = await bench.table()
    held = (int(dut.band.value), int(dut.icp.value), int(dut.ratio.value))
    step = case["shift_volts"] / case["cycles"]
    opened = []

    def watch(b):
        values, response = b.record
        if not values["locked"] or response.mode != "released":
            opened.append(b.cycle)
        if (values["band"], values["icp"], values["ratio"]) != held:
            opened.append(b.cycle)

    bench.hooks.append(lambda b: b.plant.shift(step * case["every"]) if b.cycle % case["every"] == 0 else None)
    bench.hooks.append(watch)
    await bench.cycles(case["cycles"])
    bench.hooks.clear()
    bench.hooks.append(watch)
    await bench.cycles(200)
    bench.hooks.clear()
    status = await bench.status()
    after = await bench.table()
    dut._log.info(f"drift: captured code {before[case['ratio']]['dac']} to {after[case['ratio']]['dac']}, "
                  f"VCTRL {bench.record[1].vctrl:.4f} V")
    assert status["drift"], "no drift flag after VCTRL crossed code 58"
    assert not opened, f"the loop was opened or a code changed at cycles {opened[:5]}"
    assert after[case["ratio"]]["band"] == before[case["ratio"]]["band"]
    assert after[case["ratio"]]["pump"] == before[case["ratio"]]["pump"]
    moved = after[case["ratio"]]["dac"] - before[case["ratio"]]["dac"]
    assert moved > 15, f"the captured code moved only {moved}"
    for ratio in range(6, 13):
        if ratio == case["ratio"]:
            continue
        expected = before[ratio]["dac"] + moved
        if 0 <= expected <= 63:
            assert after[ratio]["dac"] == expected, f"N = {ratio}: {after[ratio]} against {expected}"
        assert after[ratio]["stale"] == (not 6 <= expected <= 58), f"N = {ratio}: stale mark {after[ratio]}"
    bench.check()


@cocotb.test()
async def loss_of_lock(dut):
    case = CASES["loss_of_lock"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    bench = await begin(dut, chosen, table, case["ratio"])
    length = 32
    misses = []
    await lock(bench, 600)
    for index, share in enumerate(case["offsets"]):
        if index:
            # the forced clock ends at the hop's reset; each offset starts from a fresh lock
            ratio = case["ratio"] - index % 2
            await bench.write(CTRL, ctrl(ratio=ratio, override=True))
            await bench.until(lambda b: not locked_now(b), 60)
            await lock(bench, 600)
        await bench.cycles(50)
        bench.plant.force_offset(share)
        spent = await bench.until(lambda b: not locked_now(b), case["windows"] * length + 2)
        if spent is None:
            misses.append(f"{share:+.1%} not caught within {case['windows']} windows")
        status = await bench.status()
        if not status["loss_of_lock"]:
            misses.append(f"{share:+.1%} left no loss-of-lock flag")
        await bench.write(STATUS, 1 << 5)
        dut._log.info(f"loss of lock at {share:+.1%}: {spent} cycles")
    assert not misses, "; ".join(misses)
    bench.check()


@cocotb.test()
async def feedback_edge_sweep(dut):
    case = CASES["edge_sweep"]
    chosen = corner_parameters(case["corner"])
    bench = await begin(dut, chosen, model_table(chosen), case["ratio"])
    await lock(bench, 600)
    misses = []
    for offset in case["offsets_ps"]:
        bench.plant.force_edge(offset * 1e-12)
        await bench.cycles(3)
        deltas = []
        for _ in range(case["cycles"]):
            await RisingEdge(dut.ref_clock)
            deltas.append(int(dut.sampler.delta.value))
            if not int(dut.locked.value) or int(dut.window.lost.value):
                misses.append(f"{offset} ps lost lock")
                break
        if any(value != 1 for value in deltas):
            misses.append(f"{offset} ps read counts {sorted(set(deltas))}")
    assert not misses, "; ".join(misses)
    bench.check()


@cocotb.test()
async def watchdog(dut):
    case = CASES["watchdog"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    band, code, pump = table[case["ratio"]]
    table[case["ratio"]] = (band, code + case["dac_offset"], pump)
    bench = await begin(dut, chosen, table, 12)
    await lock(bench, 600)
    bench.plant.pump_dead = True
    await bench.write(CTRL, ctrl(ratio=case["ratio"], override=True))
    start = await bench.until(lambda b: b.record[1].mode == "released" and b.record[0]["ratio"] == case["ratio"], 80)
    assert start is not None
    flagged = await bench.until(lambda b: int(b.dut.control.set_loss_of_lock.value) == 1,
                                case["watchdog_cycles"] + 10)
    assert flagged is not None, "the watchdog never fired"
    assert flagged >= case["watchdog_cycles"] - 10, f"the watchdog fired after {flagged} cycles"
    dut._log.info(f"watchdog: loss of lock {flagged} cycles after the release")
    await bench.cycles(5)
    status = await bench.status()
    found = await bench.table()
    assert status["loss_of_lock"] and status["state"] == 6
    assert found[case["ratio"]]["stale"] and found[case["ratio"]]["valid"]
    assert int(dut.pfd_rst.value) and int(dut.div_rst.value) and not locked_now(bench)
    # asking for it again returns calibration needed and leaves the loop held
    bench.plant.pump_dead = False
    await bench.write(CTRL, ctrl(ratio=case["ratio"], override=True))
    await bench.cycles(40)
    status = await bench.status()
    assert status["calibration_needed"] and int(dut.div_rst.value) and not locked_now(bench)
    bench.check()


@cocotb.test()
async def ratio_written_in_standby(dut):
    case = CASES["standby"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    bench = await begin(dut, chosen, table, case["ratio"])
    await lock(bench, 600)
    await bench.cycles(100)

    # unchanged ratio: the wake preset is the code captured at standby entry
    await bench.write(CTRL, ctrl(ratio=case["ratio"], standby=True, override=True))
    await bench.until(lambda b: int(b.dut.ring_en.value) == 0, 40)
    values = bench.record[0]
    assert not values["cp_en"] and not values["reg_en"] and not values["dac_en"]
    captured = (await bench.table())[case["ratio"]]
    level = lock_level(chosen, captured["band"], case["ratio"] * chosen.fref)
    assert abs(chosen.tap(captured["dac"]) - level) < 1.5 * chosen.dac_lsb, "the standby capture missed VCTRL"
    await bench.cycles(case["standby_cycles"])
    await bench.write(CTRL, ctrl(ratio=case["ratio"], override=True))
    preset = await bench.until(lambda b: int(b.dut.preset.value) == 1, 40)
    assert preset is not None
    assert int(dut.dac.value) == captured["dac"] and int(dut.band.value) == captured["band"]
    spent = await lock(bench, case["lock_cycles"])
    dut._log.info(f"wake at the same ratio: preset {preset} cycles after the write, lock {spent + preset} cycles "
                  f"after the wake request")

    # a new ratio written during standby: the wake preset is that ratio's entry
    await bench.write(CTRL, ctrl(ratio=case["ratio"], standby=True, override=True))
    await bench.until(lambda b: int(b.dut.ring_en.value) == 0, 40)
    await bench.write(CTRL, ctrl(ratio=case["written"], standby=True, override=True))
    await bench.cycles(case["standby_cycles"])
    assert int(dut.ring_en.value) == 0, "a ratio written in standby woke the loop"
    wanted = (await bench.table())[case["written"]]
    await bench.write(CTRL, ctrl(ratio=case["written"], override=True))
    preset = await bench.until(lambda b: int(b.dut.preset.value) == 1, 40)
    assert preset is not None
    assert (int(dut.ratio.value), int(dut.band.value), int(dut.dac.value), int(dut.icp.value)) == \
        (case["written"], wanted["band"], wanted["dac"], wanted["pump"])
    spent = await lock(bench, case["lock_cycles"])
    dut._log.info(f"wake at a ratio written in standby: preset {preset} cycles after the write, lock "
                  f"{spent + preset} cycles after the wake request")
    assert abs(divided_rate(bench) - 1) < 1e-3
    bench.check()


@cocotb.test()
async def registers(dut):
    case = CASES["registers"]
    bench = await begin(dut, corner_parameters("tt"))
    await bench.write(CTRL, ctrl(enable=False, ratio=9, override=True))
    misses = []
    for word in (ctrl(enable=False, standby=True, ratio=7, override=True), ctrl(enable=False, ratio=12),
                 ctrl(enable=False, standby=True, ratio=15, override=False)):
        await bench.write(CTRL, word)
        got = await bench.read(CTRL)
        if got != word:
            misses.append(f"CTRL wrote {word:#x} read {got:#x}")
    for word in case["lockcfg"]:
        await bench.write(LOCKCFG, word)
        got = await bench.read(LOCKCFG)
        if got != word & 0xfff:
            misses.append(f"LOCKCFG wrote {word:#x} read {got:#x}")
    words = case["table"]
    for index, word in enumerate(words):
        await bench.write(TABLE + 4 * index, word)
    for index, word in enumerate(words):
        got = await bench.read(TABLE + 4 * index)
        if got != word & 0x1f3f73:
            misses.append(f"TABLE[{index + 6}] wrote {word:#x} read {got:#x}")
    status = await bench.read(STATUS)
    valid = sum(1 << index for index, word in enumerate(words) if word & 1)
    if status >> 9 & 127 != valid:
        misses.append(f"STATUS valid bits {status >> 9 & 127:#x} against {valid:#x}")
    # STATUS is read-only but for its sticky flags, which a one clears
    await bench.write(STATUS, 0xffff_ffff)
    if (await bench.read(STATUS)) != status:
        misses.append("a write changed STATUS")
    await bench.write(CTRL, ctrl(enable=True, ratio=12, override=True))
    bench.plant.ring_alive = False
    await bench.write(CTRL, ctrl(enable=True, ratio=12, start=True, override=True))
    failed = await bench.until(lambda b: int(b.dut.control.set_calibration_failed.value) == 1, 400)
    await bench.cycles(4)
    if failed is None or not (await bench.status())["calibration_failed"]:
        misses.append("no calibration failure to clear")
    await bench.write(STATUS, 1 << 7)
    if (await bench.status())["calibration_failed"]:
        misses.append("writing one did not clear calibration failed")
    if (await bench.read(0x40)) != 0:
        misses.append("an unmapped address reads non-zero")
    assert not misses, "; ".join(misses)
    bench.check()


@cocotb.test()
async def fast_clock_at_random_phase(dut):
    case = CASES["fast_clock"]
    bench = Bench(dut, corner_parameters("tt"), ring_alive=False)
    await bench.start()
    generator = random.Random(case["seed"])
    period = 1e12 / case["frequency_hz"]
    driven = []

    async def drive():
        moment = get_sim_time(unit="ps") + generator.uniform(0, period)
        while True:
            edge = moment + generator.uniform(-case["jitter_ps"], case["jitter_ps"])
            await Timer(max(1, round(edge - get_sim_time(unit="ps"))), unit="ps")
            dut.divided_clock.value = 1
            driven.append(get_sim_time(unit="ps"))
            await Timer(round(period / 2), unit="ps")
            dut.divided_clock.value = 0
            moment += period

    await bench.cycles(4)
    cocotb.start_soon(drive())
    total = 0
    misses = []
    for cycle in range(case["cycles"]):
        await RisingEdge(dut.ref_clock)
        now = get_sim_time(unit="ps")
        total += int(dut.sampler.delta.value)
        # read before this edge's update, the delta holds the edges up to the falling edge 2.5 periods back:
        # two sampling flops and the register of the difference
        sampled = sum(1 for t in driven if t < now - 2.5 * PERIOD_PS)
        if abs(total - sampled) > 1:
            misses.append(f"cycle {cycle}: counted {total}, driven {sampled}")
    assert len(driven) > case["cycles"] * 2, "the fast clock did not run"
    assert not misses, "; ".join(misses[:5])


@cocotb.test()
async def hop_after_drift(dut):
    case = CASES["hop_after_drift"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    bench = await begin(dut, chosen, table, case["ratio"])
    await lock(bench, 600)
    step = case["shift_volts"] / case["cycles"] * case["every"]
    bench.hooks.append(lambda b: b.plant.shift(step) if b.cycle % case["every"] == 0 else None)
    await bench.cycles(case["cycles"])
    bench.hooks.clear()
    await bench.cycles(130)
    found = await bench.table()
    assert not any(entry["stale"] for entry in found.values()), f"an entry went stale: {found}"
    await bench.write(CTRL, ctrl(ratio=case["target"], override=True))
    preset = await bench.until(lambda b: int(b.dut.preset.value) == 1, 60)
    assert preset is not None
    code = int(dut.dac.value)
    moved = bench.plant.loop.parameters
    level = lock_level(moved, table[case["target"]][0], case["target"] * moved.fref)
    dut._log.info(f"hop after drift: preset code {code} (calibrated {table[case['target']][1]}), "
                  f"level {level:.4f} V, error {(moved.tap(code) - level) * 1e3:.1f} mV, "
                  f"preset {preset} cycles after the write")
    assert code != table[case["target"]][1], "the hop preset from the calibrated code"
    assert abs(moved.tap(code) - level) <= case["error_lsb"] * moved.dac_lsb, "the corrected code missed the level"
    await lock(bench, 450)
    assert abs(divided_rate(bench) - 1) < 1e-3
    bench.check()


@cocotb.test()
async def hop_in_capture(dut):
    case = CASES["hop_in_capture"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    bench = await begin(dut, chosen, table, case["ratio"])
    await lock(bench, case["lock_cycles"])
    # a slot's capture runs the SAR, which drives the DAC while it is busy
    capturing = await bench.until(lambda b: int(b.dut.sar_busy.value) == 1, 200)
    assert capturing is not None, "no slot capture within 200 cycles of lock"
    await bench.cycles(5)
    await bench.write(CTRL, ctrl(ratio=case["target"], override=True))
    preset = await bench.until(lambda b: int(b.dut.preset.value) == 1, 40)
    assert preset is not None and preset <= case["request_cycles"], f"the preset began {preset} cycles after the write"
    assert int(dut.sar_busy.value) == 0, "the SAR still ran into the preset"
    found = await bench.table()
    assert int(dut.dac.value) == found[case["target"]]["dac"], "the preset code is not the target's entry"
    await lock(bench, case["lock_cycles"])
    assert int(dut.ratio.value) == case["target"]
    assert abs(divided_rate(bench) - 1) < 1e-3, "locked off frequency after the ended capture"
    # the next slot's capture still runs to its end and stores the code
    done = await bench.until(lambda b: int(b.dut.sar_done.value) == 1, 200)
    assert done is not None, "no capture completed after the hop"
    dut._log.info(f"hop in a capture: preset {preset} cycles after the write, next capture done {done} cycles later")
    bench.check()


def hold_status_read(bench):
    dut = bench.dut
    dut.psel.value = 1
    dut.penable.value = 1
    dut.pwrite.value = 0
    dut.paddr.value = STATUS


async def poll_status(bench, every, limit, done):
    """STATUS polled until done(fields) or for limit cycles, as (cycle, fields) with the locked pin and the ratio:
    in every cycle with the read held on the bus, the first read in the cycle of the call, or every `every`
    cycles through APB reads."""
    dut = bench.dut
    reads = []
    if every == 1:
        hold_status_read(bench)
        while len(reads) < limit:
            if reads:
                await RisingEdge(dut.ref_clock)
            await ReadOnly()
            text = str(dut.prdata.value)
            assert all(ch in "01" for ch in text), f"STATUS reads {text}"
            word = int(text, 2)
            fields = {"state": word & 15, "locked": bool(word >> 4 & 1), "valid": word >> 9 & 127}
            reads.append((bench.cycle, dict(fields, pin=locked_now(bench), ratio=int(dut.ratio.value))))
            if done(fields):
                break
        await RisingEdge(dut.ref_clock)
        await Timer(1000, unit="ps")
        dut.psel.value = 0
        dut.penable.value = 0
    else:
        while len(reads) * every < limit:
            fields = await bench.status()
            reads.append((bench.cycle, dict(fields, pin=locked_now(bench), ratio=int(dut.ratio.value))))
            if done(fields):
                break
            await bench.cycles(every - 3)
    return reads


async def poll_calibration(bench, every, limit):
    """STATUS polled until it leaves 2, with the cycles and entries of the calibration's table writes."""
    writes = []

    def watch(b):
        if int(b.dut.control.calibrated.value):
            writes.append((b.cycle, int(b.dut.control.index.value)))

    bench.hooks.append(watch)
    reads = await poll_status(bench, every, limit, lambda fields: fields["state"] != 2)
    bench.hooks.remove(watch)
    return reads, writes


def calibration_poll_misses(reads, writes, every):
    misses = []
    if reads[-1][1]["state"] == 2:
        misses.append(f"every {every}: STATUS still read 2 after {len(reads)} reads")
        return misses
    early = [(cycle, fields["state"]) for cycle, fields in reads[:-1] if fields["state"] != 2]
    if early:
        misses.append(f"every {every}: STATUS read {early[:3]} before the calibration's end")
    cycle, fields = reads[-1]
    written = sorted({index for moment, index in writes if moment <= cycle})
    if written != list(range(7)):
        misses.append(f"every {every}: the poll ended at cycle {cycle} with entries {written} written")
    if fields["valid"] != 127:
        misses.append(f"every {every}: the poll ended with valid bits {fields['valid']:#x}")
    return misses


@cocotb.test()
async def status_poll_from_command(dut):
    case = CASES["hops"]
    chosen = corner_parameters(case["corner"])
    misses = []
    for every in (1, 100):
        bench = await begin(dut, chosen, model_table(chosen), 12)
        await lock(bench, case["lock_cycles"])
        # the command lands while a slot's capture runs, where STATUS once read the lock's 5
        capturing = await bench.until(lambda b: int(b.dut.sar_busy.value) == 1, 200)
        assert capturing is not None, "no slot capture within 200 cycles of lock"
        await bench.write(CTRL, ctrl(ratio=12, start=True, override=True))
        reads, writes = await poll_calibration(bench, every, CASES["calibration"]["cycles"])
        dut._log.info(f"status poll from a start-calibration write every {every}: {len(reads)} reads, "
                      f"state {reads[-1][1]['state']} at cycle {reads[-1][0]}")
        misses += calibration_poll_misses(reads, writes, every)
        bench.check()
    assert not misses, "; ".join(misses)


@cocotb.test()
async def status_after_hop_write(dut):
    case = CASES["hops"]
    chosen = corner_parameters(case["corner"])
    bench = await begin(dut, chosen, model_table(chosen), 12)
    await lock(bench, case["lock_cycles"])
    misses = []
    for every, target in ((1, 9), (100, 12)):
        await bench.cycles(20)
        await bench.write(CTRL, ctrl(ratio=target, override=True))
        # the first read covers the cycle after the write's registering edge
        reads = await poll_status(bench, every, case["lock_cycles"] + every, lambda fields: fields["state"] == 5)
        first = reads[0][1]
        if first["state"] == 5 or first["locked"] or first["pin"]:
            misses.append(f"every {every}: the first read after the hop write gave state {first['state']}, "
                          f"locked {first['locked']} and the pin {first['pin']}")
        fields = reads[-1][1]
        ratio = fields["ratio"]
        if fields["state"] != 5:
            misses.append(f"every {every}: no lock at N = {target} within {case['lock_cycles']} cycles")
        elif ratio != target or not fields["locked"] or abs(divided_rate(bench) - 1) >= 1e-3:
            misses.append(f"every {every}: STATUS read locked at N = {ratio}, locked bit {fields['locked']}")
        early = [(moment, f["state"]) for moment, f in reads[:-1] if f["state"] == 5 or f["locked"]]
        if early:
            misses.append(f"every {every}: locked read before the new lock at {early[:3]}")
        dut._log.info(f"status after a hop write every {every}: {len(reads)} reads, locked at N = {ratio}")
    assert not misses, "; ".join(misses)
    bench.check()


@cocotb.test()
async def hop_in_every_slot_cycle(dut):
    case = CASES["hop_in_every_slot_cycle"]
    chosen = corner_parameters(case["corner"])
    bench = await begin(dut, chosen, model_table(chosen), case["ratios"][0])
    await lock(bench, case["lock_cycles"])
    latencies = {}
    misses = []
    for offset in range(case["slot_cycles"]):
        target = case["ratios"][(offset + 1) % 2]
        started = await bench.until(lambda b: int(b.dut.sar_busy.value) == 1 and b.record[0]["locked"], 200)
        assert started is not None, "no slot capture within 200 cycles of lock"
        # the write registers three edges after it begins, so the requests cover 64 cycles from the third
        await bench.cycles(offset)
        await bench.write(CTRL, ctrl(ratio=target, override=True))
        preset = await bench.until(lambda b: int(b.dut.preset.value) == 1, 60)
        if preset is None:
            misses.append(f"offset {offset}: no preset within 60 cycles")
            break
        latencies[offset] = preset
        code, band = int(dut.dac.value), int(dut.band.value)
        entry = entry_fields(await bench.read(TABLE + 4 * (target - 6)))
        if code != entry["dac"] or band != entry["band"]:
            misses.append(f"offset {offset}: preset code {code} against the entry's {entry['dac']}")
        await lock(bench, case["lock_cycles"])
    worst = max(latencies.values())
    dut._log.info(f"hop in every cycle of a slot: worst request to preset {worst} cycles "
                  f"(offset {max(latencies, key=latencies.get)}), best {min(latencies.values())}")
    assert worst <= REQUEST_CYCLES, f"a preset began {worst} cycles after the write, over the model's {REQUEST_CYCLES}"
    assert not misses, "; ".join(misses)
    bench.check()
