import random
from dataclasses import replace

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from benches.slopes import Levels, rule_worst_error
from coctile import driftrule
from coctile.loopmodel import (COUNT_CYCLES, KVCO_CODES, PRESET_CYCLES, REQUEST_CYCLES, WAKE_CYCLES,
                               WAKE_REQUEST_CYCLES, calibrate, captured, lock_level, pump_code)

from .harness import CTRL, LOCKCFG, PERIOD_PS, STATUS, TABLE, Bench, cases, ctrl, entry_fields, entry_word, parameters

CASES = cases()
LEVELS = Levels()
RULE = driftrule.load()
# the rule's worst preset error in codes over the levels table's moves, as benches/slopes.py prints it
WORST = rule_worst_error(LEVELS, RULE)
# the logic reads the sensor once dac_en has been high for 1024 cycles, so the first reads after reset come late
SENSOR_CYCLES = 1024
FIRST_READ_CYCLES = 1600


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
    captures = [check[3] for check in bench.plant.checks]
    dut._log.info(f"drift: captured code {captures[0] if captures else None} to {captures[-1] if captures else None}, "
                  f"VCTRL {bench.record[1].vctrl:.4f} V")
    assert status["drift"], "no drift flag after VCTRL crossed code 58"
    assert not opened, f"the loop was opened or a code changed at cycles {opened[:5]}"
    assert captures and captures[-1] > 58, f"the captures read {captures[-3:]}"
    # a capture checks the rule and sets the flag; it writes no entry, since the sensor did not move
    moved = [ratio for ratio in range(6, 13) if after[ratio] != before[ratio]]
    assert not moved, f"entries {moved} changed: {[after[ratio] for ratio in moved]}"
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


def running_code(bench):
    """The table's DAC code of the entry that the sequencer runs."""
    current = int(bench.dut.control.current.value)
    codes = str(bench.dut.registers.dac.value)
    return int(codes[36 - 6 * current:42 - 6 * current], 2)


class Episode:
    """Every cycle's outputs from its creation on, with the running entry's code in the table and STATUS's state."""

    def __init__(self, bench):
        self.rows = []
        bench.hooks.append(self)

    def __call__(self, bench):
        row = dict(bench.record[0])
        row["running"] = running_code(bench)
        row["state"] = int(bench.dut.control.status_state.value)
        self.rows.append(row)


# standby's levels: on, and off
HELD = ("pfd_rst", "div_rst", "cp_en", "dac_en")
STOPPED = ("preset", "presetc1", "reg_en", "ring_en", "cmp_clk", "sense")
# standby entry's three steps from a released loop: pfd_rst div_rst preset cp_en dac_en reg_en ring_en
ENTRY_STEPS = ((1, 0, 0, 1, 1, 1, 1), (1, 1, 0, 1, 1, 1, 1), (1, 1, 0, 1, 1, 0, 0))
ENTRY_NAMES = ("pfd_rst", "div_rst", "preset", "cp_en", "dac_en", "reg_en", "ring_en")


def entry_and_wake(rows, target):
    """(figures, misses) of a standby entry from a released loop and its wake, from an episode's rows: the entry's
    steps in consecutive cycles, standby's levels with the buffer parked and the DAC at the running entry's code,
    STATUS 7 in standby and 3 in the wake, the preset rising with the regulator's enable, the target's (ratio,
    band, dac, icp) on the outputs from the request on, and preset, pfd_rst and div_rst falling on one edge
    WAKE_CYCLES + 1 cycles after the target's load. The figures are row indices: entry (the detector's reset), wake
    (the regulator's enable), load and release."""
    misses = []
    entry = next((k for k, row in enumerate(rows) if row["pfd_rst"] and not row["div_rst"]), None)
    if entry is None or entry == 0 or entry + len(ENTRY_STEPS) > len(rows):
        return {}, ["no standby entry from a released loop in the rows"]
    if any(rows[entry - 1][name] for name in ("pfd_rst", "div_rst", "preset")):
        misses.append("standby entry did not start from a released loop")
    for step, levels in enumerate(ENTRY_STEPS):
        found = tuple(rows[entry + step][name] for name in ENTRY_NAMES)
        if found != levels:
            misses.append(f"standby entry step {step + 1} drives {dict(zip(ENTRY_NAMES, found))}")
    start = entry + len(ENTRY_STEPS) - 1
    wake = next((k for k in range(start + 1, len(rows)) if rows[k]["reg_en"]), None)
    release = None if wake is None else next((k for k in range(wake + 1, len(rows)) if not rows[k]["preset"]), None)
    if release is None:
        return {"entry": entry}, misses + ["no wake released the loop in the rows"]
    for k in range(start, wake):
        row = rows[k]
        if not all(row[name] for name in HELD) or any(row[name] for name in STOPPED):
            misses.append(f"row {k} of standby drives {({name: row[name] for name in HELD + STOPPED})}")
        # the code follows the table one register stage behind it
        if k > start and row["dac"] != rows[k - 1]["running"]:
            misses.append(f"row {k} of standby drives code {row['dac']}, the running entry's is "
                          f"{rows[k - 1]['running']}")
        if k < wake - 1 and row["state"] != 7:
            misses.append(f"row {k} of standby reads STATUS {row['state']}")
    if not rows[wake]["preset"]:
        misses.append("the preset did not rise with the regulator's enable")
    if any(not (rows[k]["pfd_rst"] and rows[k]["div_rst"]) for k in range(entry + 1, release)):
        misses.append("the detector or the divider left reset before the release")
    if rows[release]["pfd_rst"] or rows[release]["div_rst"]:
        misses.append("preset, pfd_rst and div_rst did not fall on one edge")
    if any(rows[k]["state"] != 3 for k in range(wake, release - 1)):
        misses.append(f"the wake reads STATUS {sorted({rows[k]['state'] for k in range(wake, release - 1)})}")
    fields = ("ratio", "band", "dac", "icp")
    load = next((k for k in range(wake, release) if tuple(rows[k][name] for name in fields) == tuple(target)), None)
    if load is None:
        return {"entry": entry, "wake": wake, "release": release}, misses + [f"the wake never drove {target}"]
    if any(tuple(rows[k][name] for name in fields) != tuple(target) for k in range(load, release)):
        misses.append("the target's codes moved during the wake")
    if release - load != WAKE_CYCLES + 1:
        misses.append(f"the release came {release - load} cycles after the target's load, not {WAKE_CYCLES + 1}")
    return {"entry": entry, "wake": wake, "load": load, "release": release}, misses


def wake_latencies(figures, released):
    """Cycles from the end of the wake's write to the regulator's enable, the target's load and the release, from
    `entry_and_wake`'s rows and the release's cycles after the write."""
    return {f"{name}_cycles": released - (figures["release"] - figures[name]) for name in ("wake", "load", "release")
            if name in figures and "release" in figures}


def wake_released(bench):
    values = bench.record[0]
    return not (values["preset"] or values["pfd_rst"] or values["div_rst"])


async def standby_and_wake(bench, ratio, written, standby_cycles, lock_cycles, entry=None):
    """Standby at ratio from lock, written in standby where it differs, and the wake at it, with entry (band, code,
    pump) written by software to the running ratio's TABLE word in standby where given; returns (figures, misses)
    of `entry_and_wake`, with the cycles from the end of the wake's write to the regulator's enable, the target's
    load, the release and `locked`."""
    episode = Episode(bench)
    await bench.write(CTRL, ctrl(ratio=ratio, standby=True, override=True))
    stopped = await bench.until(lambda b: not b.record[0]["ring_en"], 60)
    assert stopped is not None, "standby did not stop the ring"
    status = await bench.status()
    assert status["state"] == 7 and not status["locked"], f"STATUS in standby reads {status}"
    if entry is not None:
        bench.off_level.add(ratio)
        await bench.write(TABLE + 4 * (ratio - 6), entry_word(True, *entry))
    if written != ratio:
        await bench.write(CTRL, ctrl(ratio=written, standby=True, override=True))
    await bench.cycles(standby_cycles)
    assert not bench.record[0]["ring_en"], "a ratio written in standby woke the loop"
    target = (await bench.table())[written]
    await bench.write(CTRL, ctrl(ratio=written, override=True))
    released = await bench.until(wake_released, 80)
    assert released is not None, "the wake did not release the loop within 80 cycles"
    spent = await lock(bench, lock_cycles)
    bench.hooks.remove(episode)
    figures, misses = entry_and_wake(episode.rows, (written, target["band"], target["dac"], target["pump"]))
    figures.update(wake_latencies(figures, released))
    figures["locked_cycles"] = released + spent
    figures["rows"] = episode.rows
    return figures, misses


@cocotb.test()
async def ratio_written_in_standby(dut):
    """Standby from lock and a wake at the same ratio, one at a ratio written in standby, and one at the same ratio
    after software wrote its entry in standby: the pump and the DAC stay on through standby with the buffer parked
    and the DAC at the running entry's code in the table, the request raises the preset with the regulator and
    loads the target, and the loop is released WAKE_CYCLES after the request."""
    case = CASES["standby"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    bench = await begin(dut, chosen, table, case["ratio"])
    await lock(bench, 600)
    await bench.cycles(100)
    band, code, pump = table[case["ratio"]]
    rewritten = (band, code + case["rewrite_offset"], pump)
    misses = []
    for written, entry, name in ((case["ratio"], None, "the same ratio"),
                                 (case["written"], None, "a ratio written in standby"),
                                 (case["ratio"], rewritten, "the same ratio with its entry written in standby")):
        figures, found = await standby_and_wake(bench, case["ratio"], written, case["standby_cycles"],
                                                case["lock_cycles"], entry)
        misses += [f"{name}: {miss}" for miss in found]
        rows = figures["rows"]
        first = rows[figures["entry"]]["dac"]
        last = rows[figures["wake"] - 1]["dac"]
        assert last == (code if entry is None else rewritten[1]), f"{name}: standby ended at code {last}"
        assert int(dut.ratio.value) == written and abs(divided_rate(bench) - 1) < 1e-3
        dut._log.info(f"wake at {name}: DAC at code {first} to {last}, regulator on {figures.get('wake_cycles')} "
                      f"cycles after the write with the target's code {figures.get('load_cycles')} cycles after it, "
                      f"release {figures.get('release_cycles')}, locked {figures['locked_cycles']}")
        await bench.cycles(100)
        if written != case["ratio"]:
            await bench.write(CTRL, ctrl(ratio=case["ratio"], override=True))
            await lock(bench, case["lock_cycles"])
            await bench.cycles(100)
    assert not misses, "; ".join(misses[:5])
    bench.check()


@cocotb.test()
async def disable_from_standby(dut):
    """Enable low in standby stops the pump and the DAC; enable high again runs the start-up and serves the ratio
    through a plain preset."""
    case = CASES["standby"]
    chosen = corner_parameters(case["corner"])
    bench = await begin(dut, chosen, model_table(chosen), case["ratio"])
    await lock(bench, 600)
    await bench.write(CTRL, ctrl(ratio=case["ratio"], standby=True, override=True))
    assert await bench.until(lambda b: not b.record[0]["ring_en"], 60) is not None, "standby did not stop the ring"
    await bench.cycles(case["standby_cycles"])
    values = bench.record[0]
    assert values["cp_en"] and values["dac_en"] and not values["preset"], f"standby drives {values}"
    await bench.write(CTRL, ctrl(enable=False, ratio=case["ratio"], standby=True, override=True))
    stopped = await bench.until(lambda b: not b.record[0]["cp_en"], 10)
    assert stopped is not None, "the disable left the pump on"
    values = bench.record[0]
    on = [name for name in ("dac_en", "preset", "presetc1", "reg_en", "ring_en", "sense", "cmp_clk") if values[name]]
    assert not on and values["pfd_rst"] and values["div_rst"], f"the disable left {on} on"
    await bench.cycles(20)
    status = await bench.status()
    assert status["state"] == 0 and not status["locked"], f"STATUS after the disable reads {status}"
    presets = Presets(bench)
    await bench.write(CTRL, ctrl(ratio=case["ratio"], override=True))
    spent = await lock(bench, case["lock_cycles"] + 40)
    assert presets.found and presets.started, "the enable never preset the loop"
    length = presets.found[0][0] - presets.started[0]
    assert length == PRESET_CYCLES, f"the preset after the enable lasted {length} cycles, not {PRESET_CYCLES}"
    assert not presets.misses, "; ".join(presets.misses)
    dut._log.info(f"disable from standby: pump and DAC off {stopped} cycles after the write; locked {spent} cycles "
                  f"after the enable, through a preset of {length} cycles")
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


def temperature(bench, corner, temp):
    """Moves the plant to a temperature of a corner, between the two points of the levels table around it."""
    temps = sorted(t for name, t in LEVELS.points if name == corner)
    for low, high in zip(temps, temps[1:]):
        if low <= temp <= high:
            bench.plant.temperature((corner, low), (corner, high), (temp - low) / (high - low))
            return
    raise ValueError(f"{temp} C lies outside the levels table at {corner}")


def level_code(bench, band, ratio):
    """The plant's lock level of a band at a ratio, in DAC codes."""
    moved = bench.plant.loop.parameters
    return (lock_level(moved, band, ratio * moved.fref) - moved.dac_zero) / moved.dac_lsb


def read_twice(bench):
    """Two temperature reads since the plant's last move agree, so the logic's reading follows the plant."""
    plant = bench.plant
    reads = plant.reads
    return len(reads) >= 2 and reads[-2][0] >= plant.moved_at and reads[-1][1] == reads[-2][1]


async def follow(bench, limit):
    """Waits for the loop's lock and the logic's reading after a move."""
    spent = await bench.until(read_twice, limit)
    assert spent is not None, f"the reads did not agree within {limit} cycles of the move"
    return spent


async def begin_at(dut, corner, temp, ratio=12):
    """Reset with the plant at a temperature of the levels table; software writes the table that the model
    calibrates there, under manual override, and asks for ratio."""
    bench = Bench(dut, corner_parameters(corner))
    temperature(bench, corner, temp)
    table = model_table(bench.plant.loop.parameters)
    await bench.start()
    await bench.write(CTRL, ctrl(ratio=ratio, override=True))
    await bench.load_table(table)
    await bench.write(CTRL, ctrl(ratio=ratio, override=True))
    return bench, table


class Presets:
    """Every release from a preset outside calibration, with the code of its last preset cycle against the plant's
    lock level, in codes; and the cycle that each preset began, the preset's rise with the divider in reset."""

    def __init__(self, bench):
        self.found = []
        self.started = []
        self.misses = []
        self.last = None
        bench.hooks.append(self)

    def __call__(self, bench):
        values = bench.record[0]
        last, self.last = self.last, values
        if last is None or values["calibrating"]:
            return
        if values["preset"] and values["div_rst"] and not last["preset"]:
            self.started.append(bench.cycle)
        if not last["preset"] or values["preset"] or values["pfd_rst"] or values["div_rst"]:
            return
        try:
            level = level_code(bench, last["band"], last["ratio"])
        except ValueError as error:
            self.misses.append(f"cycle {bench.cycle}: N = {last['ratio']} has no level ({error})")
            return
        error = last["dac"] - level
        self.found.append((bench.cycle, last["ratio"], last["band"], last["dac"], level, error))
        if abs(error) > WORST:
            self.misses.append(f"cycle {bench.cycle}: N = {last['ratio']} preset at {last['dac']}, level "
                               f"{level:.2f}, {error:+.2f} codes")

    @property
    def worst(self):
        return max(self.found, key=lambda found: abs(found[5]))


@cocotb.test()
async def hop_after_temperature_move(dut):
    case = CASES["hop_after_temperature_move"]
    bench, table = await begin_at(dut, case["corner"], case["from"], case["ratio"])
    await lock(bench, 600)
    # the references take the reading of the first two reads that agree
    await follow(bench, FIRST_READ_CYCLES)
    temperature(bench, case["corner"], case["to"])
    await follow(bench, 800)
    presets = Presets(bench)
    await bench.write(CTRL, ctrl(ratio=case["target"], override=True))
    preset = await bench.until(lambda b: int(b.dut.preset.value) == 1, 60)
    assert preset is not None
    assert await bench.until(lambda b: len(presets.found) > 0, PRESET_CYCLES + 2) is not None, "no release"
    _, ratio, band, code, level, error = presets.found[0]
    dut._log.info(f"hop after a temperature move from {case['from']} to {case['to']} C: preset code {code} "
                  f"(written {table[case['target']][1]}), level {level:.2f} codes, error {error:+.2f} against "
                  f"{WORST:.3f}, preset {preset} cycles after the write")
    assert code != table[case["target"]][1], "the hop preset from the written code"
    assert not presets.misses, "; ".join(presets.misses)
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
    assert worst <= case["request_cycles"], f"a preset began {worst} cycles after the write, over {case['request_cycles']}"
    assert not misses, "; ".join(misses)
    bench.check()


def other_entries(before, after, ratio):
    return [other for other in range(6, 13) if other != ratio and after[other] != before[other]]


@cocotb.test()
async def table_write_to_running_entry(dut):
    case = CASES["table_write_to_running_entry"]
    bench, table = await begin_at(dut, case["corner"], case["temp"], case["ratio"])
    await lock(bench, 600)
    await follow(bench, FIRST_READ_CYCLES)
    before = await bench.table()
    band, _, pump = table[case["ratio"]]
    bench.off_level.add(case["ratio"])
    await bench.write(TABLE + 4 * (case["ratio"] - 6), entry_word(True, band, case["code"], pump))
    # the slots that follow: VCTRL captures at the running entry's old level and temperature reads
    await bench.cycles(case["cycles"])
    after = await bench.table()
    moved = other_entries(before, after, case["ratio"])
    dut._log.info(f"table write to the running entry: code {before[case['ratio']]['dac']} to "
                  f"{after[case['ratio']]['dac']}, {len(bench.plant.checks)} captures, entries moved {moved}")
    assert not moved, f"entries {moved} moved"
    assert after[case["ratio"]] == dict(before[case["ratio"]], dac=case["code"])
    assert locked_now(bench), "the write opened the loop"
    bench.check()


def walked_misses(found, table, referred, now, written):
    """Entries of found whose code is not the rule's at the reading now: each from its calibrated code at the
    reading referred, or from written's (code, reading) for an entry that software wrote."""
    misses = []
    for ratio in range(6, 13):
        band, code, _ = table[ratio]
        start, reference = written.get(ratio, (code, referred))
        wanted = min(max(driftrule.predicted(RULE[ratio], band, start, reference, now), 0), 63)
        if found[ratio]["dac"] != wanted:
            misses.append(f"N = {ratio}: {found[ratio]['dac']} against {wanted} from code {start} at reading "
                          f"{reference}")
    return misses


@cocotb.test()
async def read_modify_write_across_update(dut):
    case = CASES["read_modify_write"]
    bench, table = await begin_at(dut, case["corner"], case["from"], case["ratio"])
    await lock(bench, 600)
    await follow(bench, FIRST_READ_CYCLES)
    referred = bench.plant.reads[-1][1]
    address = TABLE + 4 * (case["entry"] - 6)
    word = await bench.read(address)
    # an update lands between software's read and its write
    temperature(bench, case["corner"], case["to"])
    await follow(bench, 800)
    written_at = bench.plant.reads[-1][1]
    await bench.cycles(case["walk_cycles"])
    updated = await bench.table()
    assert updated[case["entry"]]["dac"] != entry_fields(word)["dac"], "the update did not move the entry"
    await bench.write(address, word)
    await bench.cycles(case["walk_cycles"])
    after = await bench.table()
    moved = other_entries(updated, after, case["entry"])
    assert not moved, f"the write back moved entries {moved}"
    assert after[case["entry"]] == entry_fields(word), f"the entry reads {after[case['entry']]}, not the word"
    # the next update takes the written entry from its write and the others from their own references
    temperature(bench, case["corner"], case["back"])
    await follow(bench, 800)
    now = bench.plant.reads[-1][1]
    await bench.cycles(case["walk_cycles"])
    final = await bench.table()
    misses = walked_misses(final, table, referred, now, {case["entry"]: (entry_fields(word)["dac"], written_at)})
    dut._log.info(f"read-modify-write across an update: N = {case['entry']} read {entry_fields(word)['dac']}, "
                  f"updated {updated[case['entry']]['dac']}, written back, then {final[case['entry']]['dac']} at "
                  f"reading {now}; readings {referred}, {written_at}, {now}")
    assert not misses, "; ".join(misses)
    bench.check()


@cocotb.test()
async def hop_as_capture_ends(dut):
    """A hop registered in the cycle that a slot's capture ends, at a level above code 58, still sets drift."""
    case = CASES["hop_as_capture_ends"]
    chosen = corner_parameters(case["corner"])
    table = model_table(chosen)
    band, ratio = case["band"], case["ratio"]
    level = lock_level(chosen, band, ratio * chosen.fref)
    pump = pump_code(chosen.kvco(band, level), calibrate(chosen, ratio).icp_r1_per_code, ratio)
    table[ratio] = (band, captured(chosen, level), pump)
    assert table[ratio][1] > 58, f"the entry's level lies at code {table[ratio][1]}"
    bench = await begin(dut, chosen, table, ratio)
    await lock(bench, case["lock_cycles"])
    met = []

    def watch(b):
        control = b.dut.control
        if int(control.ending.value) and int(b.dut.sar_done.value):
            met.append((b.cycle, int(control.crossed.value)))

    bench.hooks.append(watch)
    found = None
    for offset in case["offsets"]:
        slot = await bench.until(lambda b: int(b.dut.sar_busy.value) == 1 and b.record[0]["locked"]
                                 and int(b.dut.control.reason.value) == 0, 300)
        assert slot is not None, "no VCTRL slot within 300 cycles"
        await bench.cycles(offset)
        await bench.write(CTRL, ctrl(ratio=case["target"], override=True))
        await lock(bench, case["lock_cycles"])
        status = await bench.status()
        if met:
            found = (offset, status["drift"])
            break
        assert not status["drift"], "drift set by a capture the hop ended before its end"
        await bench.write(CTRL, ctrl(ratio=case["ratio"], override=True))
        await lock(bench, case["lock_cycles"])
    bench.hooks.clear()
    assert found is not None, f"no offset of {case['offsets']} met the capture's end"
    dut._log.info(f"hop as a capture ends: offset {found[0]}, crossing {met[0][1]}, drift {found[1]}")
    assert met[0][1], "the capture that the hop met did not cross code 58"
    assert found[1], "the hop in the capture's last cycle lost its crossing"
    bench.check()


@cocotb.test()
async def hop_chain(dut):
    """Hops asked while the loop still locks or presets, standby entries with a ratio written in standby and wakes,
    and temperature moves, every preset held within the rule's worst error of its level and every standby entry
    and wake as `entry_and_wake` has them."""
    case = CASES["hop_chain"]
    generator = random.Random(case["seed"])
    bench, table = await begin_at(dut, case["corner"], case["temp"], case["first"])
    await lock(bench, 600)
    await follow(bench, FIRST_READ_CYCLES)
    presets = Presets(bench)
    ratio = case["first"]
    hops, wakes, latencies, moves, entries, misses = 0, 0, [], 0, [], []

    # a hop is timed to its preset's start, a wake to its release
    async def ask(word, taken=None, events=None):
        events = presets.started if events is None else events
        count = len(events)
        await bench.write(CTRL, word)
        spent = await bench.until(lambda b: len(events) > count, 80)
        if spent is None:
            status, found = await bench.status(), await bench.table()
            raise AssertionError(f"nothing within 80 cycles of {word:#x}: {status}, {found}")
        if taken is not None:
            taken.append(spent)

    def released(b):
        return not b.record[0]["preset"]

    step = 0
    sleep = False
    while hops < case["hops"]:
        step += 1
        target = generator.choice([other for other in range(6, 13) if other != ratio])
        if step % case["every_standby"] == 0 or sleep:
            sleep = False
            episode = Episode(bench)
            await bench.write(CTRL, ctrl(ratio=ratio, standby=True, override=True))
            stopped = await bench.until(lambda b: not b.record[0]["ring_en"], 60)
            assert stopped is not None, "standby did not stop the ring"
            await bench.write(CTRL, ctrl(ratio=target, standby=True, override=True))
            # standby entry ends once the unit has run every owed job and the gated clock stops
            asleep = await bench.until(lambda b: int(b.dut.awake.value) == 0, 300)
            assert asleep is not None, "the gated clock still ran 300 cycles into standby"
            entries.append(stopped + asleep)
            await bench.cycles(case["standby_cycles"])
            entry = entry_fields(await bench.read(TABLE + 4 * (target - 6)))
            wake = []
            await ask(ctrl(ratio=target, override=True), wake, presets.found)
            bench.hooks.remove(episode)
            figures, found = entry_and_wake(episode.rows, (target, entry["band"], entry["dac"], entry["pump"]))
            misses += [f"wake {wakes + 1} at N = {target}: {miss}" for miss in found]
            wakes += 1
            latencies.append(("wake", wake[0]))
            if "wake" in figures:
                latencies.append(("enable", wake_latencies(figures, wake[0])["wake_cycles"]))
        elif generator.random() < case["queued"] and not released(bench):
            # written during the preset, the hop is taken in the first cycle the loop locks
            await ask(ctrl(ratio=target, override=True))
            hops += 1
        else:
            assert await bench.until(released, 40) is not None
            taken = []
            await ask(ctrl(ratio=target, override=True), taken)
            hops += 1
            latencies.append(("hop", taken[0]))
        ratio = target
        if step % case["every_move"] == 0:
            # the plant moves while the loop presets; the reads follow once it locks there, and a capture then
            # checks the rule; every other move is followed by a standby entry, which ends the walk midway
            temperature(bench, case["corner"], generator.uniform(*case["temps"]))
            # a move just after a wake is read once the sensor has settled
            await follow(bench, 1200 + SENSOR_CYCLES)
            checks = len(bench.plant.checks)
            assert await bench.until(lambda b: len(b.plant.checks) > checks, 300) is not None, "no capture"
            moves += 1
            sleep = moves % 2 == 1
    worst = presets.worst
    hop_worst = max(spent for kind, spent in latencies if kind == "hop")
    wake_worst = max(spent for kind, spent in latencies if kind == "wake")
    enable_worst = max(spent for kind, spent in latencies if kind == "enable")
    dut._log.info(f"hop chain: {hops} hops, {wakes} wakes at ratios written in standby, {moves} temperature moves, "
                  f"{len(presets.found)} presets, worst N = {worst[1]} preset {worst[3]} at level {worst[4]:.2f} "
                  f"({worst[5]:+.2f} codes against {WORST:.3f}); request to preset at worst {hop_worst} cycles over "
                  f"{sum(kind == 'hop' for kind, _ in latencies)} hops asked with the loop released; wake request to "
                  f"the regulator's enable at worst {enable_worst} and to the release {wake_worst}; "
                  f"{len(presets.misses)} preset misses, {len(misses)} standby misses; standby entry from the request "
                  f"to the gated clock's stop at worst {max(entries)} cycles")
    assert not presets.misses, "; ".join(presets.misses[:5])
    assert not misses, "; ".join(misses[:5])
    assert hop_worst <= REQUEST_CYCLES, f"a hop preset {hop_worst} cycles after its write, over {REQUEST_CYCLES}"
    assert wake_worst <= WAKE_REQUEST_CYCLES + WAKE_CYCLES, f"a wake released {wake_worst} cycles after its " \
        f"write, over {WAKE_REQUEST_CYCLES + WAKE_CYCLES}"
    bench.check()


async def cold_wake_case(dut, name):
    """Calibrated at 125 C, locked at N = 6 while the plant cools to -40 C, N = 12 written in standby, a cold wake."""
    case = CASES["cold_wake"]
    bench = Bench(dut, corner_parameters(name))
    temperature(bench, name, case["hot"])
    await bench.start()
    finished = await bench.until(lambda b: int(b.dut.control.calibrating.value) == 0
                                 and int(b.dut.control.calibration_pending.value) == 0, case["calibration_cycles"])
    assert finished is not None, "calibration did not finish"
    await lock(bench, 600)
    calibrated = await bench.table()
    assert all(entry["valid"] for entry in calibrated.values()), f"calibration left {calibrated}"
    await bench.write(CTRL, ctrl(ratio=case["idle"]))
    await lock(bench, 600)
    for step in range(1, case["steps"] + 1):
        temperature(bench, name, case["hot"] + (case["cold"] - case["hot"]) * step / case["steps"])
        await follow(bench, 1200)
    await bench.cycles(case["walk_cycles"])
    await bench.write(CTRL, ctrl(ratio=case["idle"], standby=True))
    stopped = await bench.until(lambda b: not b.record[0]["ring_en"], 60)
    assert stopped is not None, "standby did not stop the ring"
    await bench.write(CTRL, ctrl(ratio=case["wake"], standby=True))
    await bench.cycles(case["standby_cycles"])
    presets = Presets(bench)
    await bench.write(CTRL, ctrl(ratio=case["wake"]))
    released = await bench.until(lambda b: len(presets.found) > 0, 60)
    assert released is not None, "the wake never released the loop"
    _, ratio, band, code, level, error = presets.found[0]
    dut._log.info(f"cold wake at {name}: N = {ratio} band {band} calibrated at {calibrated[ratio]['dac']}, preset "
                  f"{code}, level {level:.2f} codes, error {error:+.2f} against {WORST:.3f}, released {released} "
                  f"cycles after the wake request")
    assert not presets.misses, "; ".join(presets.misses)
    assert released <= WAKE_REQUEST_CYCLES + WAKE_CYCLES, f"the wake released {released} cycles after its write"
    await lock(bench, case["lock_cycles"])
    assert int(dut.ratio.value) == case["wake"] and abs(divided_rate(bench) - 1) < 1e-3
    bench.check()


@cocotb.test()
async def cold_wake_tt(dut):
    await cold_wake_case(dut, "tt")


@cocotb.test()
async def cold_wake_ss(dut):
    await cold_wake_case(dut, "ss")


@cocotb.test()
async def cold_wake_ff(dut):
    await cold_wake_case(dut, "ff")


@cocotb.test()
async def sensor_never_settles(dut):
    """A sensor whose reading moves by a code between reads fails calibration after eight reads."""
    case = CASES["sensor_never_settles"]
    bench = Bench(dut, corner_parameters(case["corner"]))
    seen = []

    def swing(b):
        if len(b.plant.reads) > len(seen):
            seen.append(b.plant.reads[-1][1])
            b.plant.sensor_step(1 if len(seen) % 2 else -1)

    bench.hooks.append(swing)
    await bench.start()
    failed = await bench.until(lambda b: int(b.dut.control.set_calibration_failed.value) == 1, case["cycles"])
    assert failed is not None, f"no calibration failure within {case['cycles']} cycles"
    await bench.cycles(20)
    status = await bench.status()
    dut._log.info(f"sensor never settles: calibration failed {failed} cycles after reset, after reads {seen}")
    assert len(seen) == case["reads"], f"{len(seen)} reads before the failure"
    assert status["calibration_failed"] and status["state"] == 6 and status["valid"] == 0
    assert not locked_now(bench) and int(dut.pfd_rst.value) and int(dut.div_rst.value)
    bench.check()


@cocotb.test()
async def table_write_in_standby(dut):
    """A TABLE write in standby, where the gated clock stops, sets its entry's reference at the wake."""
    case = CASES["table_write_in_standby"]
    bench, table = await begin_at(dut, case["corner"], case["from"], case["ratio"])
    await lock(bench, 600)
    await follow(bench, FIRST_READ_CYCLES)
    referred = bench.plant.reads[-1][1]
    await bench.write(CTRL, ctrl(ratio=case["ratio"], standby=True, override=True))
    stopped = await bench.until(lambda b: not b.record[0]["ring_en"], 60)
    assert stopped is not None, "standby did not stop the ring"
    asleep = await bench.until(lambda b: int(b.dut.awake.value) == 0, 300)
    assert asleep is not None, "the gated clock still runs 300 cycles into standby"
    band, code, pump = table[case["entry"]]
    written = code + case["offset"]
    bench.off_level.add(case["entry"])
    await bench.write(TABLE + 4 * (case["entry"] - 6), entry_word(True, band, written, pump))
    await bench.write(CTRL, ctrl(ratio=case["entry"], standby=True, override=True))
    await bench.cycles(10)
    control = dut.control
    assert int(control.unreferred.value) >> (case["entry"] - 6) & 1, "the write in standby set no reference"
    await bench.write(CTRL, ctrl(ratio=case["entry"], override=True))
    enabled = await bench.until(lambda b: b.record[0]["reg_en"], 60)
    assert enabled is not None and int(dut.dac.value) == written, f"the wake loaded {int(dut.dac.value)}"
    # the written code is its own corrected code until the reading moves, so the wake needs no walk; the
    # entry's slope job runs after the request has loaded it
    assert int(control.unsloped.value) >> (case["entry"] - 6) & 1, "the slope job ran before the wake's load"
    released = await bench.until(wake_released, 60)
    assert released is not None, "the wake never released the loop"
    release = enabled + released
    assert int(dut.dac.value) == written, "the preset's code moved before the release"
    assert release <= WAKE_REQUEST_CYCLES + WAKE_CYCLES, f"the wake released {release} cycles after its write"
    sloped = await bench.until(lambda b: not int(b.dut.control.unsloped.value) >> (case["entry"] - 6) & 1, 200)
    assert sloped is not None, "the written entry's slope job never ran after the wake"
    await lock(bench, 600)
    temperature(bench, case["corner"], case["to"])
    await follow(bench, 1200)
    now = bench.plant.reads[-1][1]
    await bench.cycles(case["walk_cycles"])
    found = await bench.table()
    misses = walked_misses(found, table, referred, now, {case["entry"]: (written, referred)})
    dut._log.info(f"table write in standby: N = {case['entry']} written {written} in standby, woken at it, loaded "
                  f"{enabled} and released {release} cycles after the wake request, slope job done "
                  f"{release + sloped} cycles after it, then "
                  f"{found[case['entry']]['dac']} at reading {now} from {referred}")
    assert not misses, "; ".join(misses)
    bench.check()


@cocotb.test()
async def wake_owing_walk(dut):
    """A wake requested while standby entry still walks the entries after a move of the reading: the DAC follows
    the running entry's walk, the request waits under the preset with the regulator on for its target's walk, and
    the release follows the target's corrected code by the wake cycles."""
    case = CASES["wake_owing_walk"]
    bench, table = await begin_at(dut, case["corner"], case["from"], case["ratio"])
    await lock(bench, 600)
    await follow(bench, FIRST_READ_CYCLES)
    temperature(bench, case["corner"], case["to"])
    target = case["target"] - 6
    control = dut.control
    moved = await bench.until(lambda b: int(b.dut.control.pending.value) >> target & 1, 800)
    assert moved is not None, "the reading never moved"
    episode = Episode(bench)
    presets = Presets(bench)
    await bench.write(CTRL, ctrl(ratio=case["ratio"], standby=True, override=True))
    assert await bench.until(lambda b: not b.record[0]["ring_en"], 60) is not None, "standby did not stop the ring"
    await bench.cycles(case["standby_cycles"])
    assert int(control.pending.value) >> target & 1, "the target's walk landed before the wake"
    assert int(dut.awake.value), "the gated clock stopped with walks owed"
    await bench.write(CTRL, ctrl(ratio=case["target"], override=True))
    released = await bench.until(wake_released, 80)
    assert released is not None, "the wake did not release the loop within 80 cycles"
    spent = await lock(bench, case["lock_cycles"])
    bench.hooks.remove(episode)
    entry = (await bench.table())[case["target"]]
    figures, misses = entry_and_wake(episode.rows, (case["target"], entry["band"], entry["dac"], entry["pump"]))
    assert not misses, "; ".join(misses[:5])
    assert presets.found, "no release recorded"
    _, ratio, band, code, level, error = presets.found[0]
    assert not presets.misses, "; ".join(presets.misses)
    found = wake_latencies(figures, released)
    load = found["load_cycles"]
    dut._log.info(f"wake owing its walk: DAC at code {episode.rows[figures['wake'] - 1]['dac']}; regulator on "
                  f"{found['wake_cycles']} cycles after the write, N = {ratio} band {band} code {code} loaded {load} "
                  f"after it ({figures['load'] - figures['wake'] + 1} request cycles), released {released}, level "
                  f"{level:.2f} codes, error {error:+.2f} against {WORST:.3f}, locked {released + spent}")
    assert load <= REQUEST_CYCLES, f"the target's walk held the wake {load} cycles, over a hop's {REQUEST_CYCLES}"
    bench.check()


@cocotb.test()
async def table_write_during_walk(dut):
    """A TABLE write that lands while the unit computes its entry's corrected code wins over the result."""
    case = CASES["table_write_during_walk"]
    bench, table = await begin_at(dut, case["corner"], case["from"], case["ratio"])
    await lock(bench, 600)
    await follow(bench, FIRST_READ_CYCLES)
    referred = bench.plant.reads[-1][1]
    entry = case["entry"] - 6
    dropped = []
    last = {}

    # a job of the entry that stops without its done was ended, here by the write
    def watch(b):
        control = b.dut.control
        running = int(control.running.value)
        now = (running, int(control.job.value) if running else None, int(b.dut.arithmetic_done.value))
        if last and last["now"][0] and last["now"][1] == entry and not last["now"][2] and not now[0]:
            dropped.append(b.cycle)
        last["now"] = now

    bench.hooks.append(watch)
    temperature(bench, case["corner"], case["to"])
    await follow(bench, 800)
    written_at = bench.plant.reads[-1][1]
    walking = await bench.until(lambda b: int(b.dut.control.running.value) and int(b.dut.control.job.value) == entry
                                and int(b.dut.control.job_walks.value), 200)
    assert walking is not None, f"the unit never took N = {case['entry']}"
    band, code, pump = table[case["entry"]]
    written = code + case["offset"]
    await bench.write(TABLE + 4 * entry, entry_word(True, band, written, pump))
    await bench.cycles(case["walk_cycles"])
    bench.hooks.clear()
    after = await bench.table()
    assert dropped, "the write did not land while the unit computed its entry"
    assert after[case["entry"]]["dac"] == written, f"the entry reads {after[case['entry']]}, not the write"
    temperature(bench, case["corner"], case["back"])
    await follow(bench, 800)
    now = bench.plant.reads[-1][1]
    await bench.cycles(case["walk_cycles"])
    final = await bench.table()
    misses = walked_misses(final, table, referred, now, {case["entry"]: (written, written_at)})
    dut._log.info(f"table write during the walk: N = {case['entry']} written {written} while the unit computed it, "
                  f"then {final[case['entry']]['dac']} at reading {now} from {written_at}")
    assert not misses, "; ".join(misses)
    bench.check()


@cocotb.test()
async def sensor_settling(dut):
    """The sensor rises from ground each time dac_en rises, after reset and after a disable, and stays settled
    through standby, where dac_en stays high: no read is taken before dac_en has been high for 1024 cycles, so the
    calibration's reading is the settled one, and neither a wake nor an enable moves an entry."""
    case = CASES["sensor_settling"]
    bench = Bench(dut, corner_parameters(case["corner"]))
    temperature(bench, case["corner"], case["temp"])
    settled = bench.plant.reading
    await bench.start()
    finished = await bench.until(lambda b: int(b.dut.control.calibrating.value) == 0
                                 and int(b.dut.control.calibration_pending.value) == 0, case["calibration_cycles"])
    assert finished is not None, "calibration did not finish"
    reading = int(dut.control.reading.value)
    assert abs(reading - settled) <= 1, f"calibration took reading {reading}, the settled sensor reads {settled:.2f}"
    await lock(bench, 600)
    await bench.cycles(case["locked_cycles"])
    before = await bench.table()
    reads = bench.plant.reads

    # standby keeps dac_en high, so the reads after the wake need no wait
    await bench.write(CTRL, ctrl(ratio=case["ratio"], standby=True))
    assert await bench.until(lambda b: int(b.dut.awake.value) == 0, 300) is not None, "standby never stopped the clock"
    await bench.cycles(case["standby_cycles"])
    assert bench.record[0]["dac_en"], "dac_en fell in standby"
    woken, woken_at = len(reads), bench.plant.cycles
    await bench.write(CTRL, ctrl(ratio=case["ratio"]))
    await lock(bench, 600)
    await bench.cycles(case["wake_cycles"])
    after_wake = [cycle - woken_at for cycle, _, _ in reads[woken:]]

    # a disable drops dac_en, so the reads after the enable wait for the sensor again
    await bench.write(CTRL, ctrl(enable=False, ratio=case["ratio"]))
    await bench.cycles(20)
    enabled = len(reads)
    await bench.write(CTRL, ctrl(ratio=case["ratio"]))
    await lock(bench, 600)
    await bench.cycles(case["enable_cycles"])
    after_enable = [age for _, _, age in reads[enabled:]]
    after = await bench.table()
    early = [(cycle, code, age) for cycle, code, age in reads if age is None or age < SENSOR_CYCLES]
    dut._log.info(f"sensor settling: calibration reading {reading} against {settled:.2f}, {len(reads)} reads, the "
                  f"first after the wake {min(after_wake) if after_wake else None} cycles after the wake request and "
                  f"the first after the enable {min(after_enable) if after_enable else None} cycles after dac_en rose")
    assert not early, f"reads before the sensor settled (cycle, code, cycles since dac_en rose): {early[:5]}"
    assert len(after_wake) >= 2, f"{len(after_wake)} reads in {case['wake_cycles']} cycles after the wake's lock"
    assert len(after_enable) >= 2, f"{len(after_enable)} reads in {case['enable_cycles']} cycles after the enable"
    assert int(dut.control.reading.value) == reading, f"the reading moved to {int(dut.control.reading.value)}"
    moved = [ratio for ratio in range(6, 13) if after[ratio] != before[ratio]]
    assert not moved, f"the wake or the enable moved N = {moved}: {[(before[r], after[r]) for r in moved]}"
    bench.check()
