from pathlib import Path

import numpy as np
import pytest

from coctile import tables
from tables import sweep

CASES = Path(__file__).parent / "cases" / "tables"


def test_gmid_reads_known_row_exactly():
    curve = tables.gmid("tt", "nmos_lvt", 2, 21, 0.35, folder=CASES)
    assert list(curve.vgs) == [0.34, 0.35, 0.36]
    assert curve.id[1] == 1.1609e-05
    assert curve.gm[1] == 0.00015006
    assert curve.gds[1] == 4.10242e-06
    assert curve.gm_id[1] == 12.9262
    assert curve.id_per_fin[1] == 5.80451e-06


def test_gmid_selects_drain_voltage_and_device():
    assert list(tables.gmid("tt", "nmos_lvt", 2, 21, 0.2, folder=CASES).id) == [1.07889e-05]
    assert list(tables.gmid("tt", "pmos_rvt", 1, 42, 0.1, folder=CASES).gm_id) == [37.5333, 26.411]
    with pytest.raises(ValueError):
        tables.gmid("tt", "nmos_lvt", 4, 21, 0.35, folder=CASES)


def test_delay_reads_known_row_and_interpolates():
    point = tables.delay("tt", "lvt", 2, 0.40, folder=CASES)
    assert point == tables.Delay(0.4, 0.15, 9.73069, 7.40607, 5.81863, 0.0858587)
    assert tables.delay("tt", "rvt", 2, 0.40, folder=CASES).tpd_ps == 20.5999
    middle = tables.delay("tt", "lvt", 2, 0.39, folder=CASES)
    assert middle.tpd_ps == pytest.approx(0.5 * (11.3085 + 9.73069))


def test_delay_refuses_rail_outside_fine_sweep():
    with pytest.raises(ValueError):
        tables.delay("tt", "lvt", 2, 0.55, folder=CASES)
    with pytest.raises(ValueError):
        tables.delay("tt", "lvt", 2, 0.30, folder=CASES)


def test_missing_table_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tables.gmid("tt", "nmos_lvt", 2, 21, 0.35, folder=tmp_path)
    with pytest.raises(FileNotFoundError):
        tables.delay("ff", "lvt", 2, 0.4, folder=CASES)


def test_garbled_row_raises():
    with pytest.raises(ValueError, match="id_a"):
        tables.gmid("tt", "nmos_lvt", 2, 21, 0.35, folder=CASES / "garbled")
    with pytest.raises(ValueError, match="fields"):
        tables.delay("tt", "lvt", 2, 0.4, folder=CASES / "short")


def test_wrong_header_raises(tmp_path):
    (tmp_path / "delay_tt.csv").write_text("device,nfin,rail_v,load_ff,tr_ps,tpd_ps,tf_ps,current_ua\n"
                                           "lvt,2,0.4,0.15,9.7,7.4,5.8,0.08\n")
    with pytest.raises(ValueError, match="columns"):
        tables.delay("tt", "lvt", 2, 0.4, folder=tmp_path)


def test_finite_difference_of_exponential():
    slope = 30.0
    vgs = np.linspace(0.05, 0.3, 26)
    gm = sweep.finite_difference(np.exp(slope * (vgs + 0.002)), np.exp(slope * (vgs - 0.002)), 0.002)
    assert gm / np.exp(slope * vgs) == pytest.approx(slope, rel=1e-3)
    with pytest.raises(ValueError):
        sweep.finite_difference([1.0, 2.0], [1.0], 0.002)
    with pytest.raises(ValueError):
        sweep.finite_difference([1.0], [1.0], 0.0)


def synthetic_columns(polarity, slope, gates, sign=None):
    # currents of every copy as exp(slope * vgs) * (1 + vds), signed like the model's ids
    sign = sign or (1.0 if polarity == "n" else -1.0)
    columns = {"time": gates}
    for nfin in sweep.FINS:
        for length in sweep.LENGTHS:
            for vds in sweep.DRAINS:
                key = sweep.device_key(polarity, nfin, length, vds)
                shifts = ((0, 0), (sweep.NUDGE, 0), (-sweep.NUDGE, 0), (0, sweep.NUDGE), (0, -sweep.NUDGE))
                for copy, (gate, drain) in enumerate(shifts):
                    current = nfin * 1e-9 * np.exp(slope * (gates + gate)) * (1 + vds + drain)
                    columns[f"@n{key}_{copy}[ids]"] = sign * current
    return columns


@pytest.mark.parametrize("polarity", ["n", "p"])
def test_gmid_rows_of_known_device(polarity):
    gates = sweep.gate_points()
    rows = sweep.gmid_rows("lvt", polarity, synthetic_columns(polarity, 25.0, gates), gates)
    assert len(rows) == len(gates) * len(sweep.FINS) * len(sweep.LENGTHS) * len(sweep.DRAINS)
    row = next(r for r in rows if r[1] == 4 and r[3] == 0.2 and r[4] == 0.35)
    assert row[0] == f"{polarity}mos_lvt"
    current = 4e-9 * np.exp(25.0 * 0.35) * 1.2
    assert row[5] == pytest.approx(current, rel=1e-9)
    assert row[8] == pytest.approx(25.0, rel=1e-3)
    assert row[7] == pytest.approx(current / 1.2, rel=1e-6)
    assert row[9] == pytest.approx(current / 4, rel=1e-9)


def test_gmid_rows_refuse_wrong_sign_and_short_sweep():
    gates = sweep.gate_points()
    with pytest.raises(Exception, match="not positive"):
        sweep.gmid_rows("lvt", "p", synthetic_columns("p", 25.0, gates, sign=1.0), gates)
    with pytest.raises(Exception, match="points"):
        sweep.gmid_rows("lvt", "n", synthetic_columns("n", 25.0, gates[:-1]), gates)


def test_crossing_on_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 0.0, 1.0, 1.0, 0.0])
    assert sweep.crossing(time, signal, 0.25, 0.0, True) == pytest.approx(1.25)
    assert sweep.crossing(time, signal, 0.25, 0.0, False) == pytest.approx(3.75)
    with pytest.raises(ValueError):
        sweep.crossing(time, signal, 0.25, 3.9, False)
    with pytest.raises(ValueError):
        sweep.crossing(time[:3], signal, 0.25, 0.0, True)


def stage_waveforms(fall_delay, rise_delay, fall_time, rise_time, rail=0.4):
    # input ramps up at 100 ps and down at 600 ps, each in 10 ps; output edges are linear ramps
    time = np.arange(0.0, 1200e-12, 0.1e-12)
    stage_in = rail * np.clip((time - 95e-12) / 10e-12, 0, 1) * (1 - np.clip((time - 595e-12) / 10e-12, 0, 1))
    fall_centre, rise_centre = 100e-12 + fall_delay, 600e-12 + rise_delay
    # 20-80% of a linear edge takes 0.6 of its full length
    falling = 1 - np.clip((time - fall_centre) / (fall_time / 0.6) + 0.5, 0, 1)
    rising = np.clip((time - rise_centre) / (rise_time / 0.6) + 0.5, 0, 1)
    stage_out = rail * np.where(time < 350e-12, falling, rising)
    return time, stage_in, stage_out


def test_stage_timing_of_unequal_edges():
    time, stage_in, stage_out = stage_waveforms(8e-12, 15e-12, 6e-12, 12e-12)
    timing = sweep.stage_timing(time, stage_in, stage_out, 0.4, 50e-12)
    assert timing["tphl"] == pytest.approx(8e-12, abs=0.2e-12)
    assert timing["tplh"] == pytest.approx(15e-12, abs=0.2e-12)
    assert timing["tf"] == pytest.approx(6e-12, abs=0.2e-12)
    assert timing["tr"] == pytest.approx(12e-12, abs=0.2e-12)
    swapped = sweep.stage_timing(*stage_waveforms(15e-12, 8e-12, 12e-12, 6e-12), 0.4, 50e-12)
    assert swapped["tphl"] == pytest.approx(15e-12, abs=0.2e-12)
    assert swapped["tr"] == pytest.approx(6e-12, abs=0.2e-12)


def test_stage_timing_refuses_missing_edge_and_bad_rail():
    time, stage_in, stage_out = stage_waveforms(8e-12, 15e-12, 6e-12, 12e-12)
    with pytest.raises(ValueError):
        sweep.stage_timing(time, stage_in, np.full_like(time, 0.4), 0.4, 50e-12)
    with pytest.raises(ValueError):
        sweep.stage_timing(time, stage_in, stage_out, 0.0, 50e-12)


def test_mean_current_of_ramp():
    time = np.linspace(0.0, 3e-9, 31)
    current = -1e-6 * time / 1e-9
    assert sweep.mean_current(time, current, 0.0, 1e-9) == pytest.approx(-0.5e-6)
    assert sweep.mean_current(time, current, 1e-9, 2e-9) == pytest.approx(-2e-6)
    assert sweep.mean_current(time, current, 0.55e-9, 1e-9) == pytest.approx(-1.05e-6)
    with pytest.raises(ValueError):
        sweep.mean_current(time, current, 2e-9, 2e-9)
    with pytest.raises(ValueError):
        sweep.mean_current(time, current[:-1], 0.5e-9, 2e-9)
