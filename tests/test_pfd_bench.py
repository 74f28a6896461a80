import re

import numpy as np
import pytest

from benches import loop, mismatch, model
from benches import pfd
from coctile import digitalmeasure as dm
from coctile import ngspice
from coctile.corners import corner

VDD = 0.7
STEP = 0.5e-12
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIX.get(match[2], 1.0)


def trapezoids(time, intervals, edge=10e-12):
    """A logic signal high over each (rise, fall), with linear edges of the given 0 to 100% time."""
    level = np.zeros_like(time)
    for rise, fall in intervals:
        level += np.clip((time - rise) / edge + 0.5, 0, 1) - np.clip((time - fall) / edge + 0.5, 0, 1)
    return VDD * np.clip(level, 0, 1)


def ideal(delay_up=20e-12, delay_dn=20e-12, reset=50e-12, rst_delay=40e-12, dead=0.0, pair=(0.0, 0.0),
          edges=None):
    """Columns of a tri-state detector without mismatch on the bench's schedule; pair holds how late the
    complements cross on the true output's rising and falling edges, dead the span of input error that gives
    both outputs the reset pulse alone."""
    ref, fb, rst, cycles = pfd.schedule()
    stop = cycles[-1][0] + pfd.PERIOD
    time = np.arange(0.0, stop, STEP)
    release, clear, unclear = (t for t, _ in rst[1:])
    up, dn = [], []
    for (t, offset, _), r, f in zip(cycles, ref, fb):
        if r < release or f < release:
            continue
        if clear <= f < unclear:
            up.append((r + delay_up, clear + rst_delay))
            continue
        if abs(f - r) < dead:
            f = r
        end = max(r, f) + reset
        up.append((r + delay_up, end + delay_up))
        dn.append((f + delay_dn, end + delay_dn))
    edges = edges or {}

    def line(intervals, name, late=(0.0, 0.0)):
        moved = [(rise + late[0], fall + late[1]) for rise, fall in intervals]
        return trapezoids(time, moved, edges.get(name, 10e-12))

    columns = {"time": time, "ref": trapezoids(time, [(t, t + pfd.HIGH) for t in ref]),
               "fb": trapezoids(time, [(t, t + pfd.HIGH) for t in fb]),
               "rst": VDD - trapezoids(time, [(release, clear), (unclear, stop + 1e-9)]),
               "up": line(up, "up"), "dn": line(dn, "dn")}
    columns["upb"] = VDD - line(up, "upb", pair)
    columns["dnb"] = VDD - line(dn, "dnb", pair)
    return columns, cycles


def intervals(columns, name):
    """(rise, fall) of each of an output's pulses at mid-supply."""
    return [(start, start + width) for start, width in dm.pulses(columns["time"], columns[name], VDD)]


def measured(**changes):
    columns, cycles = ideal(**changes)
    return pfd.measure(columns, cycles, VDD)


# measurements

def test_ideal_detector_gives_its_own_figures():
    found = measured(delay_up=22e-12, delay_dn=20e-12, reset=50e-12, rst_delay=40e-12)
    assert found["reset_pulse_up_ps"] == pytest.approx(50.0, abs=0.05)
    assert found["reset_pulse_dn_ps"] == pytest.approx(50.0, abs=0.05)
    assert found["clk_to_up_ps"] == pytest.approx(22.0, abs=0.05)
    assert found["up_dn_skew_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["up_dn_fall_skew_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["release_up_delay_ps"] == pytest.approx(22.0, abs=0.05)
    assert found["release_dn_delay_ps"] == pytest.approx(20.0, abs=0.05)
    assert found["rst_to_up_low_ps"] == pytest.approx(40.0, abs=0.05)
    assert found["deadzone_slope_min"] == pytest.approx(1.0, abs=1e-3)
    assert found["deadzone_slope_max"] == pytest.approx(1.0, abs=1e-3)
    assert found["held_pulses"] == 0 and found["rst_dn_pulses"] == 0
    # fb 0.4 ns ahead of ref in the cycle after the clear: dn is on for that and the reset pulse
    assert found["after_dn_width_ps"] == pytest.approx(450.0, abs=0.05)
    # 10 ps edges, 20 to 80% in 6 ps
    assert found["slowest_edge_ps"] == pytest.approx(6.0, abs=0.05)


def test_reset_pulse_follows_the_detector():
    assert measured(reset=80e-12)["reset_pulse_up_ps"] == pytest.approx(80.0, abs=0.05)
    assert measured(reset=25e-12)["reset_pulse_dn_ps"] == pytest.approx(25.0, abs=0.05)


@pytest.mark.parametrize("up, dn", [(23e-12, 20e-12), (20e-12, 23e-12)])
def test_skew_of_either_side_is_its_size(up, dn):
    assert measured(delay_up=up, delay_dn=dn)["up_dn_skew_ps"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("late", ["up", "dn"])
def test_falling_skew_apart_from_the_rising(late):
    # one output's falling edge 2 ps late: its reset pulse is 2 ps longer, its rising edge on time
    columns, cycles = ideal()
    zero = [c for c in cycles if c[2] == "zero"][0][0]
    moved = [(rise, fall + 2e-12 if zero - 0.2e-9 <= rise < zero + 0.2e-9 else fall)
             for rise, fall in intervals(columns, late)]
    columns[late] = trapezoids(columns["time"], moved)
    found = pfd.measure(columns, cycles, VDD)
    assert found["up_dn_skew_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["up_dn_fall_skew_ps"] == pytest.approx(2.0, abs=0.05)
    assert found[f"reset_pulse_{late}_ps"] == pytest.approx(52.0, abs=0.05)


def test_dead_zone_shows_as_flat_and_steep_slopes():
    found = measured(dead=6e-12)
    assert found["deadzone_slope_min"] == pytest.approx(0.0, abs=1e-3)
    assert found["deadzone_slope_max"] == pytest.approx(2.0, abs=1e-2)


@pytest.mark.parametrize("pair", [(1.5e-12, -2.5e-12), (-2.5e-12, 1.5e-12)])
def test_pair_skew_is_the_worst_edge_in_either_order(pair):
    found = measured(pair=pair)
    assert found["up_pair_skew_ps"] == pytest.approx(2.5, abs=0.05)
    assert found["dn_pair_skew_ps"] == pytest.approx(2.5, abs=0.05)


@pytest.mark.parametrize("slow", ["up", "dnb"])
def test_slowest_edge_on_any_output(slow):
    # a 20 ps edge is 12 ps from 20 to 80%
    assert measured(edges={slow: 20e-12})["slowest_edge_ps"] == pytest.approx(12.0, abs=0.05)


def test_pulse_while_held_is_counted():
    columns, cycles = ideal()
    held = cycles[0][0]
    columns["up"] = columns["up"] + trapezoids(columns["time"], [(held + 50e-12, held + 100e-12)])
    columns["upb"] = VDD - columns["up"]
    assert pfd.measure(columns, cycles, VDD)["held_pulses"] == 1


def test_missing_or_garbled_output_fails():
    columns, cycles = ideal()
    del columns["dn"]
    with pytest.raises(KeyError):
        pfd.measure(columns, cycles, VDD)
    columns, cycles = ideal()
    columns["up"][len(columns["up"]) // 2] = np.nan
    with pytest.raises(ValueError):
        pfd.measure(columns, cycles, VDD)


def test_missing_fb_edge_fails():
    columns, cycles = ideal()
    t = [c for c in cycles if c[2] == "sweep"][3][0]
    columns["fb"] = np.where((columns["time"] > t - 0.1e-9) & (columns["time"] < t + 0.7e-9), 0.0, columns["fb"])
    with pytest.raises(ValueError):
        pfd.measure(columns, cycles, VDD)


# the deck

def deck_parameters(path):
    return {name: value for name, value in re.findall(r"(?m)^\.param (\w+)=(\S+)$", path.read_text())}


def test_deck_defaults_are_the_schedule():
    values, cycles = pfd.parameters()
    written = deck_parameters(pfd.DECK)
    assert set(values) <= set(written)
    for name, value in values.items():
        assert spice_number(written[name]) == pytest.approx(value, abs=1e-16), name
    assert len(cycles) == values["cycles"] == 18


def test_deck_carries_the_pump_on_the_outputs():
    for path in (pfd.DECK, pfd.COINCIDENT):
        text = path.read_text()
        assert re.search(r"(?m)^Xcp up upb dn dnb vctrl ibias icp0 icp1 icp2 icp3 icp4 vdd vbn vdd 0 cp$", text)
        assert re.search(r"(?m)^Xpfd ref fb rst up upb dn dnb \S+ 0 pfd$", text)
        assert not re.search(r"(?m)^Nload", text)
        codes = deck_parameters(path)
        assert [codes[f"c{bit}"] for bit in range(5)] == ["1"] * 5


def test_compose_sets_each_parameter_once():
    text = pfd.compose(pfd.DECK, corner("tt"), {"fb4": -24e-12, "level": 0.42})
    assert re.search(r"(?m)^\.param fb4=-2.4e-11$", text) and re.search(r"(?m)^\.param level=0.42$", text)
    assert text.splitlines()[0] == pfd.DECK.read_text().splitlines()[0]
    assert ngspice.netlist(["pfd", "cp"]).rstrip() in text
    with pytest.raises(ngspice.SimulationError):
        pfd.compose(pfd.DECK, corner("tt"), {"fb99": 0.0})


def test_pump_bits_least_significant_first():
    assert pfd.pump_bits(9) == {"c0": 1, "c1": 0, "c2": 0, "c3": 1, "c4": 0}
    assert pfd.pump_bits(16) == {"c0": 0, "c1": 0, "c2": 0, "c3": 0, "c4": 1}
    for code in (32, -1, 2.5):
        with pytest.raises(ValueError):
            pfd.pump_bits(code)


def test_deck_stops_at_the_last_cycle():
    values, cycles = pfd.parameters()
    assert values["start"] + values["cycles"] * values["period"] == pytest.approx(cycles[-1][0] + pfd.PERIOD)


# the coincident-edge deck's readers

LOG = """up_width = 5.2e-11
upb_width = 5.4e-11
dn_width = 5.6e-11
dnb_width = 6.0e-11
coctile_run_complete
"""


def test_coincident_widths_read_every_output():
    widths = pfd.coincident_widths(LOG, "folder")
    assert widths == {"up_width": 5.2e-11, "upb_width": 5.4e-11, "dn_width": 5.6e-11, "dnb_width": 6.0e-11}
    # up and dn, not the complements
    assert pfd.reset_pulse(widths) == pytest.approx(5.4e-11)


@pytest.mark.parametrize("log", [LOG.replace("dnb_width = 6.0e-11\n", ""), LOG.replace("5.2e-11", "0"),
                                 LOG.replace("5.6e-11", "-5.6e-11"), LOG.replace("6.0e-11", "6.0e-10"),
                                 LOG.replace("upb_width = 5.4e-11", "upb_width = nan"), ""])
def test_coincident_widths_refuse_a_missing_or_garbled_run(log):
    with pytest.raises(ngspice.SimulationError):
        pfd.coincident_widths(log, "folder")


def test_power_from_the_supply_current():
    assert pfd.power("detector_current = -6e-06\n", 0.7, "folder") == pytest.approx(4.2e-6)
    for log in ("", "detector_current = 6e-06\n"):
        with pytest.raises(ngspice.SimulationError):
            pfd.power(log, 0.7, "folder")


@pytest.fixture
def fake_run(monkeypatch):
    decks = []

    def run(deck, folder, name="run"):
        decks.append(deck)
        return LOG

    monkeypatch.setattr(ngspice, "run", run)
    return decks


def test_mismatch_detector_takes_the_pair_means_on_the_seeded_pump(fake_run, tmp_path):
    netlist = tmp_path / "netlist.sp"
    up, down = mismatch.detector(corner("tt"), netlist, tmp_path / "pfd")
    assert up == pytest.approx(5.3e-11) and down == pytest.approx(5.8e-11)
    assert f".include {netlist.resolve()}" in fake_run[0] and "\nXcp up upb dn dnb " in fake_run[0]


def test_model_reset_pulse_from_the_shared_deck(fake_run):
    assert model.Blocks(corner("tt")).reset_pulse() == pytest.approx(5.4e-11)
    assert fake_run[0].splitlines()[0] == pfd.COINCIDENT.read_text().splitlines()[0]


def test_loop_reset_pulse_from_the_shared_deck(tmp_path):
    class Runs:
        folder = tmp_path

        def run(self, deck, name):
            assert "\nXcp up upb dn dnb " in deck
            return LOG.replace("5.6e-11", "6.6e-11")

    assert loop.reset_pulse(corner("tt"), Runs()) == pytest.approx(5.9e-11)


def test_reader_of_the_shared_deck_fails_on_a_garbled_run(monkeypatch, tmp_path):
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name="run": LOG.replace("dn_width = 5.6e-11\n", ""))
    with pytest.raises(ngspice.SimulationError):
        model.Blocks(corner("tt")).reset_pulse()
    with pytest.raises(ngspice.SimulationError):
        mismatch.detector(corner("tt"), tmp_path / "netlist.sp", tmp_path / "pfd")
