import tomllib

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from coctile.corners import ROOT
from coctile.loopmodel import Parameters
from coctile.plant import Controls, Plant

CASES = ROOT / "tests" / "cases" / "logic"
PERIOD_PS = 4000
PULSE_PS = 300
COMPARATOR_PS = 500

CTRL = 0x00
STATUS = 0x04
LOCKCFG = 0x08
TABLE = 0x10

OUTPUTS = ("band", "dac", "dac_en", "preset", "presetc1", "icp", "cp_en", "pfd_rst", "div_rst", "ratio", "cmp_clk",
           "cmp_swap", "reg_en", "ring_en", "sense", "locked", "pready", "pslverr")


def cases():
    return tomllib.loads((CASES / "cases.toml").read_text())


def parameters(name):
    """Block parameters of a case file under tests/cases/, by its path from there."""
    return Parameters.from_json(ROOT / "tests" / "cases" / name)


def ctrl(enable=True, standby=False, ratio=12, start=False, override=False):
    return int(enable) | int(standby) << 1 | (ratio & 15) << 4 | int(start) << 8 | int(override) << 9


def entry_word(valid, band, dac, pump, stale=False):
    return int(valid) | int(stale) << 1 | (band & 7) << 4 | (dac & 63) << 8 | (pump & 31) << 16


def entry_fields(word):
    return {"valid": bool(word & 1), "stale": bool(word >> 1 & 1), "band": word >> 4 & 7, "dac": word >> 8 & 63,
            "pump": word >> 16 & 31}


class Bench:
    """Drives the logic's analog inputs from the plant every reference cycle and checks the release rules."""

    def __init__(self, dut, parameters, ring_alive=True):
        self.dut = dut
        self.plant = Plant(parameters, ring_alive)
        self.outputs = [(name, getattr(dut, name)) for name in OUTPUTS]
        self.driven = None
        # ratios whose entry the case wrote away from its level, whose captures check no rule
        self.off_level = set()
        self.cycle = 0
        self.record = None
        self.previous = None
        self.errors = []
        self.released_at = None
        self.hooks = []
        # four windows of 32 cycles, LOCKCFG's reset values, are the least time from a release to lock
        self.lock_cycles = 4 * 32

    def fail(self, text):
        if len(self.errors) < 20:
            self.errors.append(f"cycle {self.cycle}: {text}")

    async def start(self):
        dut = self.dut
        dut.reset_n.value = 0
        dut.divided_clock.value = 0
        dut.cmp_out.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        cocotb.start_soon(Clock(dut.ref_clock, PERIOD_PS, unit="ps", impl="gpi").start())
        for _ in range(4):
            await RisingEdge(dut.ref_clock)
        await Timer(1000, unit="ps")
        dut.reset_n.value = 1
        cocotb.start_soon(self._run())

    async def _run(self):
        dut = self.dut
        calibrating = dut.control.calibrating
        while True:
            await RisingEdge(dut.ref_clock)
            await ReadOnly()
            now = get_sim_time(unit="ps")
            values = {}
            for name, handle in self.outputs:
                text = str(handle.value)
                if text.strip("01"):
                    self.fail(f"{name} is {text}")
                    text = text.replace("X", "0").replace("Z", "0").replace("x", "0").replace("z", "0")
                values[name] = int(text, 2)
            controls = Controls(band=values["band"], dac=values["dac"], dac_en=bool(values["dac_en"]),
                                preset=bool(values["preset"]), presetc1=bool(values["presetc1"]),
                                icp=values["icp"], cp_en=bool(values["cp_en"]), pfd_rst=bool(values["pfd_rst"]),
                                div_rst=bool(values["div_rst"]), ratio=values["ratio"],
                                cmp_clk=bool(values["cmp_clk"]), cmp_swap=bool(values["cmp_swap"]),
                                reg_en=bool(values["reg_en"]), ring_en=bool(values["ring_en"]),
                                sense=bool(values["sense"]))
            response = self.plant.cycle(controls)
            values["calibrating"] = int(str(calibrating.value) == "1")
            self._check(values, response)
            if response.capture is not None and not response.capture[1] and response.mode == "released" \
                    and not values["calibrating"]:
                self._rule_check(values, response.capture[0])
            self.previous = (values, response)
            self.record = (values, response)
            self.cycle += 1
            for hook in list(self.hooks):
                hook(self)
            if response.edges:
                cocotb.start_soon(self._edges(now, response.edges))
            # the comparator's output moves only when it decides otherwise
            if response.cmp_out != self.driven:
                self.driven = response.cmp_out
                cocotb.start_soon(self._comparator(response.cmp_out))

    def _rule_check(self, values, code):
        """The plant's check of the running entry's predicted code, which the table holds, at its VCTRL capture."""
        current = int(self.dut.control.current.value)
        codes = str(self.dut.registers.dac.value)
        predicted = int(codes[36 - 6 * current:42 - 6 * current], 2)
        self.plant.check(predicted, values["ratio"], values["band"], code, values["ratio"] not in self.off_level)

    async def _edges(self, start, edges):
        dut = self.dut
        moment = get_sim_time(unit="ps")
        for offset in edges:
            rise = start + max(1, round(offset * 1e12))
            if rise > moment:
                await Timer(rise - moment, unit="ps")
            dut.divided_clock.value = 1
            await Timer(PULSE_PS, unit="ps")
            dut.divided_clock.value = 0
            moment = get_sim_time(unit="ps")

    async def _comparator(self, value):
        await Timer(COMPARATOR_PS, unit="ps")
        self.dut.cmp_out.value = int(value)

    def _check(self, values, response):
        if self.previous is None:
            return
        before, _ = self.previous
        held = values["pfd_rst"] or values["div_rst"] or values["preset"] or values["presetc1"]
        if values["locked"] and (held or response.mode != "released"):
            self.fail("locked is high while the loop is held")
        # every release: the detector and the divider leave reset on one edge
        if not values["pfd_rst"] and not values["div_rst"] and (before["pfd_rst"] != before["div_rst"]):
            self.fail("the detector and the divider were released on different edges")
        if response.mode == "released" and self.released_at is None:
            self.released_at = self.cycle
        if response.mode != "released":
            self.released_at = None
        if values["locked"] and self.released_at is not None and self.cycle - self.released_at < self.lock_cycles:
            self.fail(f"locked rose {self.cycle - self.released_at} cycles after a release")
        if values["locked"] and values["calibrating"]:
            self.fail("locked is high during calibration")
        # standby entry: the detector into reset, then the divider, then the regulator and ring; the pump and the
        # DAC stop only with the regulator or after it, and the buffer drives the filter only with the regulator on
        if values["preset"] and not before["preset"] and not values["pfd_rst"]:
            self.fail("the preset rose with the detector out of reset")
        if values["preset"] and not values["reg_en"]:
            self.fail("the buffer drove the filter with the regulator off")
        if not before["div_rst"] and values["div_rst"] and not values["pfd_rst"]:
            self.fail("the divider was reset with the detector out of reset")
        if before["ring_en"] and not values["ring_en"] and not (before["pfd_rst"] and before["div_rst"]):
            self.fail("the ring stopped before the detector and the divider were in reset")
        if before["cp_en"] and not values["cp_en"] and not values["pfd_rst"]:
            self.fail("the pump was turned off with the detector out of reset")
        if ((before["cp_en"] and not values["cp_en"]) or (before["dac_en"] and not values["dac_en"])) \
                and values["reg_en"]:
            self.fail("the pump or the DAC was turned off while the regulator ran")

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.ref_clock)

    async def until(self, predicate, limit):
        """Cycles until predicate(bench) holds, or None after limit cycles."""
        for spent in range(limit):
            await RisingEdge(self.dut.ref_clock)
            await ReadOnly()
            if predicate(self):
                return spent + 1
        return None

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.ref_clock)
        await Timer(1000, unit="ps")
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.ref_clock)
        await Timer(1000, unit="ps")
        dut.penable.value = 1
        await RisingEdge(dut.ref_clock)
        await Timer(1000, unit="ps")
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.ref_clock)
        await Timer(1000, unit="ps")
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.ref_clock)
        await Timer(1000, unit="ps")
        dut.penable.value = 1
        await Timer(1000, unit="ps")
        text = str(dut.prdata.value)
        await RisingEdge(dut.ref_clock)
        await Timer(1000, unit="ps")
        dut.psel.value = 0
        dut.penable.value = 0
        if any(ch not in "01" for ch in text):
            raise AssertionError(f"prdata of {address:#04x} reads {text}")
        return int(text, 2)

    async def status(self):
        word = await self.read(STATUS)
        return {"state": word & 15, "locked": bool(word >> 4 & 1), "loss_of_lock": bool(word >> 5 & 1),
                "drift": bool(word >> 6 & 1), "calibration_failed": bool(word >> 7 & 1),
                "calibration_needed": bool(word >> 8 & 1), "valid": word >> 9 & 127}

    async def table(self):
        return {ratio: entry_fields(await self.read(TABLE + 4 * (ratio - 6))) for ratio in range(6, 13)}

    async def load_table(self, entries):
        for ratio, (band, dac, pump) in entries.items():
            await self.write(TABLE + 4 * (ratio - 6), entry_word(True, band, dac, pump))

    def locked(self):
        return bool(self.record and self.record[0]["locked"])

    def check(self):
        assert not self.errors, "; ".join(self.errors)
