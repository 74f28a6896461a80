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
