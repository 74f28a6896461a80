import numpy as np
import pytest

from benches import standby
from benches.standby import SequenceError


def rows_for(level, before=3, after=4):
    """A sequence's rows around a SAR capture of level (volts) on ideal taps, from lock to settled standby."""
    locked = dict(band=1, dac=35, dac_en=1, preset=0, presetc1=0, icp=10, cp_en=1, pfd_rst=0, div_rst=0, reg_en=1,
                  ring_en=1, cmp_clk=0, cmp_swap=0, standby=0, cmp_out=0, vctrl=level)
    rows = [dict(locked) for _ in range(before)]
    rows.append(dict(locked, standby=1))
    for swap in (0, 1):
        kept = 0
        for step in range(6):
            trial = kept | 1 << (5 - step)
            above = level > 0.32 + trial * standby.LSB
            raw = int(above) ^ swap
            rows.append(dict(locked, standby=1, dac=trial, cmp_swap=swap, cmp_out=rows[-1]["cmp_out"]))
            rows.append(dict(locked, standby=1, dac=trial, cmp_swap=swap, cmp_clk=1, cmp_out=raw))
            if above:
                kept = trial
    rows.append(dict(locked, standby=1, cmp_out=rows[-1]["cmp_out"]))
    rows.append(dict(rows[-1], pfd_rst=1))
    rows.append(dict(rows[-1], div_rst=1))
    off = dict(rows[-1], reg_en=0, ring_en=0)
    rows += [dict(off) for _ in range(after)]
    return rows


def sequence_for(level=0.3988, captured=35):
    header = {"corner": "tt", "ratio": 12, "band": 1, "pump": 10, "captured": captured, "lock_level_v": level}
    return standby.Sequence(rows=rows_for(level), header=header)


def test_sequence_round_trip():
    sequence = sequence_for()
    text = standby.format_sequence(sequence)
    assert text.splitlines()[0] == standby.GENERATED
    back = standby.parse_sequence(text)
    assert back.header["captured"] == 35 and back.header["ratio"] == 12
    assert len(back.rows) == len(sequence.rows)
    assert back.rows[5]["dac"] == 32 and back.rows[5]["cmp_clk"] == 1
    assert back.rows[1]["time"] == pytest.approx(4e-9)


@pytest.mark.parametrize("damage", [
    lambda text: text.replace(standby.GENERATED, "# written by hand"),
    lambda text: text.replace("# captured = 35\n", ""),
    lambda text: text.replace("# pump = 10", "# pump = ten"),
    lambda text: text.replace(" ".join(standby.COLUMNS), " ".join(standby.COLUMNS[:-1])),
    lambda text: text.replace("\n5 20.0 001 100000", "\n5 20.0 001 1000x0"),
    lambda text: text.replace("\n5 20.0 001 100000", "\n5 20.0 01 100000"),
    lambda text: text.replace("\n5 20.0 ", "\n6 20.0 "),
    lambda text: text.replace("\n5 20.0 ", "\n5 24.0 "),
    lambda text: text.rsplit("\n", 2)[0] + "\n12 48.0 001\n",
    lambda text: text.replace("# corner = tt", "corner tt"),
])
def test_garbled_sequence_fails(damage):
    text = standby.format_sequence(sequence_for())
    broken = damage(text)
    assert broken != text
    with pytest.raises(SequenceError):
        standby.parse_sequence(broken)


def test_missing_sequence_fails(tmp_path):
    with pytest.raises(SequenceError):
        standby.read_sequence(tmp_path / "none.txt")


def test_capture_of_known_levels():
    # 35.4 LSB above code 0 converts to 35 both times; the code is the rounded mean, not the sum
    evaluations = standby.conversions(sequence_for(0.32 + 35.4 * standby.LSB))
    assert len(evaluations) == 12
    assert standby.captured_code(evaluations) == 35
    assert standby.captured_code(standby.conversions(sequence_for(0.32 + 17.5 * standby.LSB))) == 17


def test_capture_rounds_the_sum_up_at_one_half():
    low = standby.conversions(sequence_for(0.32 + 35.4 * standby.LSB))
    high = standby.conversions(sequence_for(0.32 + 36.4 * standby.LSB))
    assert standby.captured_code(high) == 36
    # conversions of 35 and 36 sum to 71 half LSBs, which rounds up to 36
    assert standby.captured_code(low[:6] + high[6:], replayed=True) == 36
    assert standby.captured_code(high[:6] + low[6:], replayed=True) == 36


def test_capture_applies_the_swap():
    evaluations = standby.conversions(sequence_for(0.32 + 20.2 * standby.LSB))
    unswapped = evaluations[:6] + [(row, code, swap, raw ^ 1) for row, code, swap, raw in evaluations[6:]]
    assert standby.captured_code(evaluations) == 20
    assert standby.captured_code(unswapped, replayed=True) != 20


def test_capture_refuses_a_wrong_record():
    evaluations = standby.conversions(sequence_for())
    with pytest.raises(SequenceError):
        standby.captured_code(evaluations[:11])
    wrong_trial = [evaluations[0], (evaluations[1][0], 16, 0, evaluations[1][3])] + evaluations[2:]
    with pytest.raises(SequenceError):
        standby.captured_code(wrong_trial)
    wrong_swap = evaluations[:6] + [(row, code, 0, raw) for row, code, _, raw in evaluations[6:]]
    with pytest.raises(SequenceError):
        standby.captured_code(wrong_swap)


def test_committed_sequence_is_consistent():
    sequence = standby.read_sequence()
    assert sequence.header["ratio"] == 12 and sequence.header["corner"] == "tt"
    assert standby.captured_code(standby.conversions(sequence)) == sequence.header["captured"]
    last = sequence.rows[-1]
    assert all(last[name] == level for name, level in standby.STANDBY_LEVELS.items())


def test_entry_window():
    sequence = sequence_for()
    window = standby.entry_window(sequence)
    lead = standby.LEAD
    assert window.rows[lead]["dac"] == 32 and window.rows[lead - 1]["dac"] == 35
    assert all(window.rows[index]["dac"] == 35 and not window.rows[index]["cmp_clk"] for index in range(lead))
    off = next(index for index, values in enumerate(window.rows) if not values["reg_en"])
    assert off == len(window.rows) - 3
    with pytest.raises(SequenceError):
        standby.entry_window(standby.Sequence(rows=sequence.rows[3:], header=sequence.header))
    with pytest.raises(SequenceError):
        standby.entry_window(standby.Sequence(rows=sequence.rows[:-3], header=sequence.header))
    unasked = [dict(values, standby=0) for values in sequence.rows]
    with pytest.raises(SequenceError):
        standby.entry_window(standby.Sequence(rows=unasked, header=sequence.header))


def test_entry_window_leaves_out_the_request_cycles_that_drive_nothing():
    # an undriven column (band) changing does not open the capture; the first trial code does
    sequence = sequence_for()
    request = next(index for index, values in enumerate(sequence.rows) if values["standby"])
    quiet = [dict(sequence.rows[request], band=2) for _ in range(3)]
    rows = sequence.rows[:request + 1] + quiet + sequence.rows[request + 1:]
    window = standby.entry_window(standby.Sequence(rows=rows, header=sequence.header))
    assert window.rows[0] is rows[request + 4 - standby.LEAD] and window.rows[standby.LEAD]["dac"] == 32
    committed = standby.entry_window(standby.read_sequence())
    assert committed.rows[0]["time"] == pytest.approx(28e-9) and len(committed.rows) == 33


def test_pin_events_follow_their_edges():
    sequence = sequence_for()
    events = standby.pin_events(sequence)
    rise = next(index for index, values in enumerate(sequence.rows) if values["cmp_clk"])
    moments = [moment for moment, level in events["cmp_clk"] if level == 1]
    assert moments[0] == pytest.approx(standby.edge(rise) + standby.OUTPUT_DELAY)
    # d5 is the code's top bit: 35 has it, and so has every trial of the capture
    assert all(level == 1 for _, level in events["d5"])
    assert [level for _, level in events["d0"]][:4] == [1, 1, 1, 1]


def test_feedback_stops_at_the_divider_reset():
    sequence = sequence_for()
    points = standby.feedback_points(sequence, -6.5e-12, 0.7)
    reset = next(index for index, values in enumerate(sequence.rows) if values["div_rst"])
    rises = [time for (time, level), (_, before) in zip(points[1:], points[:-1]) if level > before]
    assert len(rises) == reset
    assert rises[0] == pytest.approx(standby.edge(0) - 6.5e-12 + 10e-12)
    with pytest.raises(ValueError):
        standby.feedback_points(sequence, -2.5e-9, 0.7)


def test_reference_points_follow_the_edges():
    points = standby.reference_points(2, 0.7)
    assert [time for time, _ in points] == sorted(time for time, _ in points)
    assert len(points) == 1 + 2 * 4
    rising = [(time, level) for (time, level), (_, before) in zip(points[1:], points[:-1]) if level > before]
    falling = [(time, level) for (time, level), (_, before) in zip(points[1:], points[:-1]) if level < before]
    assert [time for time, _ in rising] == pytest.approx([standby.edge(0) + 10e-12, standby.edge(1) + 10e-12])
    assert [time for time, _ in falling] == pytest.approx([standby.edge(0) + standby.PERIOD / 2 + 10e-12,
                                                           standby.edge(1) + standby.PERIOD / 2 + 10e-12])
    assert all(level == 0.7 for _, level in rising) and all(level == 0.0 for _, level in falling)


def test_crossing_direction_and_place():
    time = np.linspace(0, 10e-9, 1001)
    signal = np.where(time < 5e-9, time / 5e-9, 2 - time / 5e-9) * 0.7
    assert standby.crossing(time, signal, 0.35, True) == pytest.approx(2.5e-9)
    assert standby.crossing(time, signal, 0.35, False) == pytest.approx(7.5e-9)
    assert standby.crossing(time, signal, 0.35, True, after=3e-9) is None


def test_decisions_read_the_latch():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    outp = np.array([0.7, 0.7, 0.0, 0.35])
    outn = np.array([0.0, 0.0, 0.7, 0.35])
    assert standby.decisions(time, outp, outn, [0.5e-9, 2e-9, 3e-9], 0.7) == [1, 0, None]
    with pytest.raises(ValueError):
        standby.decisions(time, outp, outn, [4e-9], 0.7)


def times(**moved):
    found = {"pfd_reset": 120.05e-9, "pump_off": None, "last_pulse": 120.01e-9, "divider_reset": 124.05e-9,
             "regulator_off": 128.05e-9, "rail_fall": 131e-9}
    found.update(moved)
    return found


def test_entry_order():
    assert standby.entry_order(times()) == 1
    # the regulator off before the divider, and the divider before the detector
    assert standby.entry_order(times(divider_reset=128.05e-9, regulator_off=124.05e-9)) == 0
    assert standby.entry_order(times(pfd_reset=124.1e-9)) == 0
    # the pulse pair of the reset's own edge, which starts just after its crossing, and one a cycle later
    assert standby.entry_order(times(last_pulse=120.053e-9)) == 1
    assert standby.entry_order(times(last_pulse=124.01e-9)) == 0
    assert standby.entry_order(times(last_pulse=122.06e-9)) == 0
    # a pump turned off
    assert standby.entry_order(times(pump_off=120.5e-9)) == 0
    assert standby.entry_order(times(rail_fall=None)) == 0
    assert standby.entry_order(times(pfd_reset=None)) == 0
    assert standby.entry_order(times(last_pulse=None)) == 0
    unread = times()
    del unread["pump_off"]
    assert standby.entry_order(unread) == 0


def test_the_last_pulse_is_where_the_last_one_starts():
    time = np.arange(0, 10e-9, 10e-12)
    up = np.where(((time > 1e-9) & (time < 1.06e-9)) | ((time > 5e-9) & (time < 5.08e-9)), 0.7, 0.0)
    dn = np.where((time > 4.995e-9) & (time < 5.06e-9), 0.7, 0.0)
    assert standby.last_pulse_start(time, up, dn, 0.7) == pytest.approx(5e-9, abs=1e-11)
    assert standby.last_pulse_start(time, dn, up, 0.7) == pytest.approx(5e-9, abs=1e-11)
    assert standby.last_pulse_start(time, up, np.zeros_like(time), 0.7) == pytest.approx(5.01e-9, abs=1e-11)
    assert standby.last_pulse_start(time, np.zeros_like(time), np.zeros_like(time), 0.7) is None


def test_disturbance_of_a_known_step():
    time = np.linspace(0, 40e-9, 4001)
    signal = 0.4 + np.where(time > 20e-9, 2e-3, 0.0) + 0.5e-3 * np.sin(2 * np.pi * time / 4e-9)
    step, peak = standby.disturbance(time, signal, (4e-9, 8e-9), (32e-9, 36e-9), [10e-9, 26e-9])
    assert step == pytest.approx(2e-3, abs=1e-5)
    assert peak == pytest.approx(2e-3, abs=1e-5)
    falling, _ = standby.disturbance(time, signal[::-1], (4e-9, 8e-9), (32e-9, 36e-9), [])
    assert falling == pytest.approx(-2e-3, abs=1e-5)
    with pytest.raises(ValueError):
        standby.mean_over(time, signal, 50e-9, 60e-9)


def test_power_shares():
    currents = {key: -1e-6 for key in standby.POWER_SOURCES.values()}
    currents["buf_current"] = -77e-6
    currents["bias_current"] = -10.07e-6
    shares = standby.power_shares(currents, 0.7, 0.5)
    assert shares["buf"] == pytest.approx(53.9e-6)
    assert shares["ibias input"] == pytest.approx(7.049e-6)
    assert shares["vref input"] == pytest.approx(0.5e-6)
    assert sum(shares.values()) == pytest.approx((77 + 10.07 + 7) * 0.7e-6 + 0.5e-6)
    assert shares["tsense"] == pytest.approx(0.7e-6)
    del currents["cmp_current"]
    with pytest.raises(KeyError):
        standby.power_shares(currents, 0.7, 0.5)


@pytest.mark.parametrize("name, powered", [("tt", True), ("ss", False), ("ff", False)])
def test_the_power_run_is_made_where_the_power_row_is_held(name, powered, monkeypatch, capsys, tmp_path):
    calls = []
    monkeypatch.setattr(standby, "read_sequence", lambda path: sequence_for())
    monkeypatch.setattr(standby, "entry", lambda point, sequence, simulations: {"decisions_ok": 1, "order_ok": 1})

    def power(point, sequence, simulations):
        calls.append(point.name)
        return {"buf": 50e-6, "cmp": 4e-6}, {"vreg_level": 0.07}

    monkeypatch.setattr(standby, "power", power)
    monkeypatch.setattr("coctile.ngspice.runs", lambda name: tmp_path / name)
    standby.main(["--corner", name])
    printed = capsys.readouterr().out
    assert "decisions_ok = 1" in printed and "order_ok = 1" in printed
    assert calls == ([name] if powered else [])
    assert ("power_uw = 54.000" in printed) == powered
    assert ("the power run is left out" in printed) == (not powered)


def test_the_power_deck_takes_the_logics_levels_from_the_last_cycle(monkeypatch):
    from coctile.corners import corner

    class Recorder:
        decks = []

        def run(self, deck, name):
            self.decks.append(deck)
            values = {key: -1e-6 for key in standby.POWER_SOURCES.values()}
            values.update(vreg_level=0.07, vbn_level=0.21, vctrl_start=0.3988, vctrl_end=0.3988)
            return "".join(f"{key} = {value}\n" for key, value in values.items())

    monkeypatch.setattr("coctile.ngspice.kit_cells", lambda names: "")
    recorder = Recorder()
    shares, levels = standby.power(corner("tt"), sequence_for(), recorder)
    line = next(line for line in recorder.decks[0].splitlines() if line.startswith(".param dac_en="))
    assert line == ".param dac_en=1 preset=0 presetc1=0 cp_en=1 reg_en=0 cmp_clk=0 cmp_swap=0 pfd_rst=1 div_rst=1"
    assert levels["vbn_level"] == pytest.approx(0.21) and shares["cp"] == pytest.approx(0.7e-6)
    sequence = sequence_for()
    held = sequence.rows[:-1] + [dict(sequence.rows[-1], preset=1)]
    standby.power(corner("tt"), standby.Sequence(rows=held, header=sequence.header), recorder)
    assert ".param dac_en=1 preset=1 presetc1=0 cp_en=1" in recorder.decks[-1]
    for name, level in (("cp_en", 0), ("dac_en", 0), ("presetc1", 1), ("reg_en", 1), ("div_rst", 0)):
        rows = sequence.rows[:-1] + [dict(sequence.rows[-1], **{name: level})]
        with pytest.raises(SequenceError):
            standby.power(corner("tt"), standby.Sequence(rows=rows, header=sequence.header), recorder)
