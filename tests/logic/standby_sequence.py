import shutil
import sys

import cocotb

from benches import standby
from coctile.corners import ROOT
from coctile.loopmodel import lock_level

from .cases import begin, corner_parameters, lock, model_table
from .harness import CTRL, ctrl

RATIO = 12
CORNER = "tt"
BUILD = ROOT / "build" / "logic-standby"
WRITTEN = BUILD / "standby_sequence.txt"
# cycles kept before the request and after the ring stops
BEFORE = 4
AFTER = 4


def row(bench):
    values, response = bench.record
    found = {name: values[name] for name in standby.CONTROLS}
    found["standby"] = int(str(bench.dut.control.standby.value) == "1")
    found["cmp_out"] = int(response.cmp_out)
    found["vctrl"] = response.vctrl
    return found


@cocotb.test()
async def standby_entry(dut):
    chosen = corner_parameters(CORNER)
    bench = await begin(dut, chosen, model_table(chosen), RATIO)
    await lock(bench, 600)
    await bench.cycles(100)

    # start between two slot captures, so the standby capture is the only one in the record
    await bench.until(lambda b: int(b.dut.sar_busy.value) == 1, 70)
    await bench.until(lambda b: int(b.dut.sar_busy.value) == 0, 40)

    rows = []
    bench.hooks.append(lambda b: rows.append(row(b)))
    await bench.cycles(BEFORE)
    await bench.write(CTRL, ctrl(ratio=RATIO, standby=True, override=True))
    stopped = await bench.until(lambda b: int(b.dut.ring_en.value) == 0, 60)
    assert stopped is not None, "the ring was not stopped within 60 cycles of the request"
    await bench.cycles(AFTER)
    bench.hooks.clear()
    entry = (await bench.table())[RATIO]
    bench.check()

    sequence = standby.Sequence(rows=rows, header={
        "corner": CORNER, "ratio": RATIO, "band": entry["band"], "pump": entry["pump"], "captured": entry["dac"],
        "lock_level_v": round(lock_level(chosen, entry["band"], RATIO * chosen.fref), 6)})
    # the table's code must be the one the SAR's rule gives from the decisions recorded
    conversions = standby.conversions(sequence)
    assert standby.captured_code(conversions) == entry["dac"], \
        f"the recorded decisions give code {standby.captured_code(conversions)}, the table holds {entry['dac']}"
    BUILD.mkdir(parents=True, exist_ok=True)
    WRITTEN.write_text(standby.format_sequence(sequence))
    dut._log.info(f"standby sequence: {len(rows)} cycles, captured code {entry['dac']}")


def main():
    from tests.logic.runner import run

    sys.path.insert(0, str(ROOT))
    if WRITTEN.exists():
        WRITTEN.unlink()
    failures, messages = run("tests.logic.standby_sequence", "coctile_logic", BUILD / "coctile_logic",
                             ["standby_entry"])
    if failures or not WRITTEN.exists():
        sys.exit("the standby sequence was not written: " + "; ".join(messages or ["no file"]))
    standby.read_sequence(WRITTEN)
    shutil.copy(WRITTEN, standby.SEQUENCE)
    print(f"wrote {standby.SEQUENCE.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
