import math

import pytest

from coctile.corners import ROOT
from coctile.loopmodel import Parameters, lock_level
from coctile.plant import Controls, Plant

CASE = ROOT / "tests" / "cases" / "logic" / "ring-table-tt.json"
PERIOD = 4e-9
IDLE = dict(band=1, dac=32, dac_en=True, preset=False, presetc1=False, icp=8, cp_en=True, pfd_rst=True,
            div_rst=True, ratio=12, cmp_clk=False, cmp_swap=False, reg_en=True, ring_en=True)


def controls(**changes):
    return Controls(**{**IDLE, **changes})


@pytest.fixture
def parameters():
    return Parameters.from_json(CASE)


def count(plant, cycles, **changes):
    return sum(len(plant.cycle(controls(**changes)).edges) for _ in range(cycles))


def test_counting_gives_the_divided_rate(parameters):
    plant = Plant(parameters)
    plant.cycle(controls(preset=True, dac=32))
    frequency = parameters.frequency(1, parameters.tap(32))
    found = count(plant, 256, preset=True, dac=32, div_rst=False)
    assert abs(found - 256 * frequency / (12 * 250e6)) <= 1
    # the same band at N = 6 counts twice as many
    plant = Plant(parameters)
    found6 = count(plant, 256, preset=True, dac=32, div_rst=False, ratio=6)
    assert abs(found6 - 2 * 256 * frequency / (12 * 250e6)) <= 1


def test_edges_lie_inside_the_cycle_in_order(parameters):
    plant = Plant(parameters)
    for _ in range(20):
        edges = plant.cycle(controls(preset=True, dac=60, band=0, ratio=6, div_rst=False)).edges
        assert list(edges) == sorted(edges)
        assert all(0 <= t < PERIOD for t in edges)


def test_preset_sets_both_nodes(parameters):
    plant = Plant(parameters)
    response = plant.cycle(controls(preset=True, dac=40))
    assert response.vctrl == pytest.approx(parameters.tap(40))
    assert plant.loop.vc1 == pytest.approx(parameters.tap(40))


def test_comparator_offset_and_swap(parameters):
    plant = Plant(parameters)
    offset = parameters.comparator_offset
    plant.cycle(controls(preset=True, dac=30))
    level = parameters.tap(30)
    # a tap just above VCTRL, inside the offset: the straight decision reads high, the swapped one low
    code = 31
    assert parameters.tap(code) - level < offset
    plant.cycle(controls(dac=code, cmp_clk=False))
    assert plant.cycle(controls(dac=code, cmp_clk=True)).cmp_out is True
    plant.cycle(controls(dac=code, cmp_swap=True))
    assert plant.cycle(controls(dac=code, cmp_clk=True, cmp_swap=True)).cmp_out is True
    # far below VCTRL both orientations agree once the swap is undone
    plant.cycle(controls(dac=10))
    assert plant.cycle(controls(dac=10, cmp_clk=True)).cmp_out is True
    plant.cycle(controls(dac=10, cmp_swap=True))
    assert plant.cycle(controls(dac=10, cmp_clk=True, cmp_swap=True)).cmp_out is False
    # the output holds while the clock stays low
    assert plant.cycle(controls(dac=50)).cmp_out is False


def test_gain_mode_adds_icp_r1(parameters):
    plant = Plant(parameters)
    plant.cycle(controls(preset=True, dac=13))
    plant.cycle(controls(preset=True, presetc1=True, dac=13))
    for _ in range(12):
        response = plant.cycle(controls(presetc1=True, pfd_rst=False, icp=16, dac=50))
    assert response.mode == "gain"
    up, _ = parameters.pump(16, response.vctrl)
    assert response.vctrl == pytest.approx(parameters.tap(13) + up * parameters.r1, abs=0.5e-3)


def test_released_loop_locks_with_one_edge_a_cycle(parameters):
    plant = Plant(parameters)
    level = lock_level(parameters, 1, 3.0e9)
    code = parameters.code(level)
    for _ in range(15):
        plant.cycle(controls(preset=True, dac=code))
    counts = [len(plant.cycle(controls(pfd_rst=False, div_rst=False)).edges) for _ in range(400)]
    assert counts[0] == 0
    assert sum(counts[-128:]) == 128
    edges = plant.cycle(controls(pfd_rst=False, div_rst=False)).edges
    assert len(edges) == 1 and (edges[0] < 50e-12 or edges[0] > PERIOD - 50e-12)


def test_dead_ring_gives_no_edge(parameters):
    plant = Plant(parameters, ring_alive=False)
    assert count(plant, 50, preset=True, div_rst=False) == 0
    assert count(plant, 50, pfd_rst=False, div_rst=False) == 0


def test_forced_offset_and_fixed_edge(parameters):
    plant = Plant(parameters)
    for _ in range(15):
        plant.cycle(controls(preset=True, dac=37))
    plant.cycle(controls(pfd_rst=False, div_rst=False))
    plant.force_offset(0.03)
    assert abs(count(plant, 100, pfd_rst=False, div_rst=False) - 103) <= 1
    plant.force_offset(-0.01)
    assert abs(count(plant, 100, pfd_rst=False, div_rst=False) - 99) <= 1
    plant.force_edge(-100e-12)
    assert abs(count(plant, 2, pfd_rst=False, div_rst=False) - 2) <= 1
    edges = plant.cycle(controls(pfd_rst=False, div_rst=False)).edges
    assert edges == (pytest.approx(PERIOD - 100e-12),)
    # from early to late: the edge of the next reference edge has come already, so none in this cycle
    plant.force_edge(100e-12)
    assert plant.cycle(controls(pfd_rst=False, div_rst=False)).edges == ()
    assert plant.cycle(controls(pfd_rst=False, div_rst=False)).edges == (pytest.approx(100e-12),)
    # from late to early: the cycle carries the edge of its own reference edge at once, then the next one early
    plant.force_edge(-50e-12)
    edges = plant.cycle(controls(pfd_rst=False, div_rst=False)).edges
    assert len(edges) == 2 and edges[0] < 10e-12 and edges[1] == pytest.approx(PERIOD - 50e-12)
    # a reset ends every forced stimulus
    plant.cycle(controls())
    assert plant.fixed_edge is None and plant.forced_offset is None


def test_shift_moves_the_curves(parameters):
    plant = Plant(parameters)
    plant.shift(0.05)
    moved = plant.loop.parameters
    assert moved.frequency(2, 0.42) == pytest.approx(parameters.frequency(2, 0.37), rel=1e-9)
    assert parameters.frequency(2, 0.42) > 1.1 * moved.frequency(2, 0.42)


def test_bad_inputs_fail(parameters, tmp_path):
    with pytest.raises(TypeError):
        Plant({"corner": "tt"})
    plant = Plant(parameters)
    with pytest.raises(ValueError):
        plant.cycle(controls(dac_en=False, cmp_clk=True))
    with pytest.raises(ValueError):
        plant.force_edge(2.5e-9)
    with pytest.raises(ValueError):
        plant.cycle(controls(dac=64, preset=True))
    garbled = tmp_path / "garbled.json"
    garbled.write_text(CASE.read_text()[:200])
    with pytest.raises(ValueError):
        Parameters.from_json(garbled)
    assert not math.isnan(plant.loop.vctrl)


def sar(plant, sense=False):
    """The SAR's twelve evaluations as rtl/sar.sv makes them, each trial a cycle to settle and a cycle to decide;
    the plant's capture in the cycle of the last."""
    found = None
    for swap in (False, True):
        kept, bit = 0, 32
        while bit:
            trial = kept | bit
            plant.cycle(controls(dac=trial, cmp_swap=swap, sense=sense))
            response = plant.cycle(controls(dac=trial, cmp_clk=True, cmp_swap=swap, sense=sense))
            if response.cmp_out != swap:
                kept = trial
            bit >>= 1
            found = response.capture
    return found


def test_capture_follows_the_sar(parameters):
    plant = Plant(parameters)
    for _ in range(3):
        plant.cycle(controls(preset=True, dac=40))
    plant.cycle(controls())
    # VCTRL on code 40's tap with 4 mV of offset: the conversions read 41 and 38, so 79 half codes
    assert sar(plant) == (40, False)
    plant.cycle(controls(preset=True, dac=20))
    plant.cycle(controls())
    assert sar(plant) == (20, False)


def test_temperature_follows_the_levels(parameters):
    plant = Plant(parameters)
    levels = plant.levels
    plant.temperature(("tt", 125.0))
    moved = plant.loop.parameters
    for code in (6, 32, 58):
        assert moved.frequency(2, parameters.tap(code)) == pytest.approx(levels.frequency(("tt", 125.0), 2, code),
                                                                         rel=1e-9)
    assert plant.sensor() == pytest.approx(parameters.tap(0) + levels.readings[("tt", 125.0)] * parameters.dac_lsb)
    # a quarter of the way from -40 to 25 C: the curves and the reading a quarter of the way
    plant.temperature(("tt", -40.0), ("tt", 25.0), 0.25)
    cold, warm = (levels.frequency(("tt", t), 4, 30) for t in (-40.0, 25.0))
    assert plant.loop.parameters.frequency(4, parameters.tap(30)) == pytest.approx(0.75 * cold + 0.25 * warm,
                                                                                   rel=1e-9)
    reading = 0.75 * levels.readings[("tt", -40.0)] + 0.25 * levels.readings[("tt", 25.0)]
    assert plant.sensor() == pytest.approx(parameters.dac_zero + reading * parameters.dac_lsb)
    with pytest.raises(ValueError):
        plant.temperature(("tt", 60.0))
    with pytest.raises(ValueError):
        plant.temperature(("tt", -40.0), ("tt", 25.0), 1.5)


def test_sense_reads_the_sensor(parameters):
    plant = Plant(parameters)
    plant.temperature(("ss", 125.0))
    reading = plant.levels.readings[("ss", 125.0)]
    plant.cycle(controls(preset=True, dac=5))
    # 1100 cycles of dac_en high, 9.8 time constants, settle the sensor to 20 uV
    for _ in range(1100):
        plant.cycle(controls())
    plant.cycle(controls(sense=True))
    # the sensor, not VCTRL at code 5, lies above a tap three codes under its reading and below one three over it,
    # outside the comparator's 4 mV
    assert plant.cycle(controls(dac=int(reading) - 3, cmp_clk=True, sense=True)).cmp_out is True
    plant.cycle(controls(dac=int(reading) + 3, sense=True))
    assert plant.cycle(controls(dac=int(reading) + 3, cmp_clk=True, sense=True)).cmp_out is False
    plant.cycle(controls(sense=True))
    assert sar(plant, sense=True) == (int(reading), True)
    assert plant.reads[-1][1] == int(reading)
    # the comparator is clocked on the sensor only a cycle after sense rises
    plant.cycle(controls(sense=False))
    with pytest.raises(ValueError):
        plant.cycle(controls(cmp_clk=True, sense=True))


def test_rule_check_is_settled_once_two_reads_agree(parameters, capsys):
    plant = Plant(parameters)
    assert plant.check(35, 12, 1, 36) == 1
    assert "(off the levels)" in capsys.readouterr().out
    plant.temperature(("tt", 25.0))
    plant.cycle(controls(sense=True))
    sar(plant, sense=True)
    assert plant.check(36, 12, 1, 34) == -2
    assert "(reading behind)" in capsys.readouterr().out
    plant.cycle(controls(sense=True))
    sar(plant, sense=True)
    assert plant.check(36, 12, 1, 34) == -2
    assert capsys.readouterr().out.strip() == "rule check: N = 12 band 1 captured 34 predicted 36 error -2"
    plant.check(36, 12, 1, 21, referred=False)
    assert "(off its level)" in capsys.readouterr().out
    plant.shift(0.01)
    plant.check(36, 12, 1, 34)
    assert "(off the levels)" in capsys.readouterr().out


def test_sensor_settles_from_ground_after_dac_en(parameters):
    plant = Plant(parameters)
    plant.temperature(("tt", 25.0))
    settled = plant.sensor()
    plant.cycle(controls(dac_en=False))
    assert plant.sensor_output() == 0.0 and plant.enabled_cycles() is None
    plant.cycle(controls())
    assert plant.sensor_output() == 0.0 and plant.enabled_cycles() == 0
    # one time constant, 0.45 us, is 112.5 cycles
    for _ in range(112):
        plant.cycle(controls())
    assert plant.sensor_output() == pytest.approx(settled * (1 - math.exp(-112 * PERIOD / 0.45e-6)), rel=1e-9)
    assert 0.62 * settled < plant.sensor_output() < 0.64 * settled
    for _ in range(912):
        plant.cycle(controls())
    assert plant.enabled_cycles() == 1024
    assert 0 < settled - plant.sensor_output() < 0.05 * parameters.dac_lsb
    # a break of dac_en starts it from ground again
    plant.cycle(controls(dac_en=False))
    plant.cycle(controls())
    assert plant.sensor_output() == 0.0 and plant.enabled_cycles() == 0


def test_reads_before_settling_read_low(parameters):
    plant = Plant(parameters)
    plant.temperature(("tt", 125.0))
    reading = plant.levels.readings[("tt", 125.0)]
    plant.cycle(controls(sense=True))
    early = sar(plant, sense=True)
    assert early == (0, True), "a sensor just enabled lies below the string's first tap"
    assert plant.reads[-1][2] < 30
    for _ in range(1100):
        plant.cycle(controls(sense=True))
    assert sar(plant, sense=True) == (int(reading), True)
    assert plant.reads[-1][2] > 1100
