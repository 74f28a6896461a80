import math
from pathlib import Path

import numpy as np
import pytest

from benches import spur
from coctile import ngspice, spurmeasure
from coctile.corners import corner

FREF = 250e6
PERIOD = 1 / FREF
CASES = Path(__file__).resolve().parent / "cases" / "spur"


def tone(amplitude, k=1, phase=0.3, level=0.4, start=0.0, periods=4, step=2e-12):
    time = np.arange(start, start + periods * PERIOD + step / 2, step)
    return time, level + amplitude * np.sin(2 * np.pi * k * FREF * time + phase)


# harmonics

def test_amplitude_of_a_tone_at_the_reference():
    time, signal = tone(1e-3)
    amplitudes, drift = spurmeasure.harmonics(time, signal, FREF, PERIOD / 4, PERIOD / 4 + 3 * PERIOD, 3)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[1] < 1e-7 and amplitudes[2] < 1e-7
    assert abs(drift) < 1e-3


def test_amplitude_of_a_tone_at_the_second_harmonic():
    time, signal = tone(0.5e-3, k=2)
    amplitudes, _ = spurmeasure.harmonics(time, signal, FREF, 0.0, 4 * PERIOD, 3)
    assert amplitudes[1] == pytest.approx(0.5e-3, rel=1e-3)
    assert amplitudes[0] < 1e-7 and amplitudes[2] < 1e-7


def test_a_drift_is_taken_off():
    time, signal = tone(1e-3)
    ramp = 2e-3 * time / PERIOD
    amplitudes, drift = spurmeasure.harmonics(time, signal + ramp, FREF, 0.0, 4 * PERIOD, 2)
    assert drift == pytest.approx(2e-3 / PERIOD, rel=1e-6)
    assert amplitudes[0] == pytest.approx(1e-3, rel=1e-3)
    assert amplitudes[1] < 1e-7


def test_a_pulse_train_has_its_known_harmonics():
    # a narrow triangle each period: amplitude 2 h w / T sinc^2 at every harmonic
    step = 1e-12
    time = np.arange(0, 4 * PERIOD + step / 2, step)
    width, height = 100e-12, 2e-3
    local = (time % PERIOD) - PERIOD / 2
    signal = height * np.clip(1 - np.abs(local) / width, 0, None)
    amplitudes, _ = spurmeasure.harmonics(time, signal, FREF, 0.0, 4 * PERIOD, 2)
    for k, amplitude in enumerate(amplitudes, start=1):
        expected = 2 * height * width / PERIOD * np.sinc(k * width / PERIOD) ** 2
        assert amplitude == pytest.approx(expected, rel=1e-3)


def test_a_window_of_periods_that_are_not_whole_is_refused():
    time, signal = tone(1e-3)
    with pytest.raises(ValueError, match="whole"):
        spurmeasure.harmonics(time, signal, FREF, 0.0, 2.5 * PERIOD, 2)


def test_a_window_of_one_period_is_refused():
    time, signal = tone(1e-3)
    with pytest.raises(ValueError, match="at least"):
        spurmeasure.harmonics(time, signal, FREF, 0.0, PERIOD, 2)


def test_a_window_outside_the_data_is_refused():
    time, signal = tone(1e-3, periods=3)
    with pytest.raises(ValueError, match="outside"):
        spurmeasure.harmonics(time, signal, FREF, PERIOD, 4 * PERIOD, 2)


def test_coarse_samples_are_refused():
    time, signal = tone(1e-3, step=200e-12)
    with pytest.raises(ValueError, match="step"):
        spurmeasure.harmonics(time, signal, FREF, 0.0, 4 * PERIOD, 2)


@pytest.mark.parametrize("garble", ["nan", "short", "backwards"])
def test_garbled_samples_are_refused(garble):
    time, signal = tone(1e-3)
    if garble == "nan":
        signal[100] = math.nan
    elif garble == "short":
        signal = signal[:-1]
    else:
        time = time[::-1]
    with pytest.raises(ValueError):
        spurmeasure.harmonics(time, signal, FREF, 0.0, 4 * PERIOD, 2)


# sidebands

def test_sideband_of_a_known_ripple():
    # 10 GHz/V and 0.1 mV at 250 MHz: beta = 4e-3, sideband beta / 2 = -53.98 dBc
    each, total = spurmeasure.sideband_dbc(10e9, [0.1e-3], FREF)
    assert each[0] == pytest.approx(20 * math.log10(2e-3), abs=0.01)
    assert total == pytest.approx(-53.98, abs=0.01)


def test_sideband_of_a_harmonic_falls_with_its_order():
    each, total = spurmeasure.sideband_dbc(10e9, [0.0, 0.1e-3], FREF)
    assert each[1] == pytest.approx(20 * math.log10(1e-3), abs=0.01)
    assert total == pytest.approx(each[1], abs=1e-9)
    assert each[0] == -math.inf


def test_sidebands_add_as_powers():
    each, total = spurmeasure.sideband_dbc(10e9, [0.1e-3, 0.2e-3], FREF)
    assert each[0] == pytest.approx(each[1], abs=1e-9)
    assert total == pytest.approx(each[0] + 10 * math.log10(2), abs=1e-6)
    swapped = spurmeasure.sideband_dbc(10e9, [0.2e-3, 0.1e-3], FREF)[1]
    assert swapped == pytest.approx(total + 10 * math.log10(17 / 8), abs=1e-6)


@pytest.mark.parametrize("kvco, amplitudes", [(0.0, [1e-4]), (math.nan, [1e-4]), (1e10, []), (1e10, [math.nan]),
                                              (1e10, [-1e-4]), (1e10, [0.0, 0.0])])
def test_bad_sideband_inputs_are_refused(kvco, amplitudes):
    with pytest.raises(ValueError):
        spurmeasure.sideband_dbc(kvco, amplitudes, FREF)


# net charge and the locked offset

def test_filter_charge_of_a_pulse_each_cycle():
    # 1 fC a cycle onto C2 that R1 then moves to C1; C1 vc1 + C2 vctrl steps by 1 fC at each edge
    c1, c2, tau = 44e-12, 1.1e-12, 2.75e-9
    time = np.arange(0, 3 * PERIOD, 1e-12)
    cycles = np.floor(time / PERIOD)
    since = time - cycles * PERIOD
    total = (cycles + 1) * 1e-15
    share = 1e-15 * np.exp(-since / tau) * c1 / (c1 + c2)
    vctrl = (total / (c1 + c2) + share / c2)
    vc1 = total / (c1 + c2) - share / c1
    charges = spurmeasure.filter_charges(time, vctrl, vc1, c1, c2, [0.5 * PERIOD, 1.5 * PERIOD, 2.5 * PERIOD])
    assert charges == pytest.approx([1e-15, 1e-15], rel=1e-3)
    falling = spurmeasure.filter_charges(time, -vctrl, -vc1, c1, c2, [0.5 * PERIOD, 1.5 * PERIOD])
    assert falling == pytest.approx([-1e-15], rel=1e-3)
    with pytest.raises(ValueError, match="outside"):
        spurmeasure.filter_charges(time, vctrl, vc1, c1, c2, [0.5 * PERIOD, 3.5 * PERIOD])
    with pytest.raises(ValueError, match="one length"):
        spurmeasure.filter_charges(time, vctrl, vc1[:-1], c1, c2, [0.5 * PERIOD, 1.5 * PERIOD])
    with pytest.raises(ValueError):
        spurmeasure.filter_charges(time, vctrl, vc1, c1, c2, [1.5 * PERIOD, 0.5 * PERIOD])


def test_zero_offset_between_two_offsets():
    offset, slope = spurmeasure.zero_offset([-20e-12, 10e-12], [-0.3e-15, 0.3e-15])
    assert offset == pytest.approx(-5e-12, abs=1e-15)
    assert slope == pytest.approx(20e-6)
    with pytest.raises(ValueError, match="falls"):
        spurmeasure.zero_offset([-20e-12, 10e-12], [0.3e-15, -0.3e-15])
    with pytest.raises(ValueError):
        spurmeasure.zero_offset([10e-12, -20e-12], [0.3e-15, -0.3e-15])
    with pytest.raises(ValueError):
        spurmeasure.zero_offset([-20e-12, 10e-12], [math.nan, 0.3e-15])


# the bench's decks and files

def test_a_parameter_the_deck_does_not_set_is_refused():
    with pytest.raises(ngspice.SimulationError, match="nosuch"):
        spur.compose(spur.RIPPLE_DECK, corner("tt"), {"nosuch": 1.0}, spur.RIPPLE_BLOCKS, spur.KIT)


def test_the_ripple_deck_takes_its_parameters():
    text = spur.compose(spur.RIPPLE_DECK, corner("ss"), {"level": 0.4123, "offset": -5.5e-12, **spur.band_parameters(5),
                                                         **spur.code_parameters(18)}, spur.RIPPLE_BLOCKS, spur.KIT)
    assert ".param level=0.4123 offset=-5.5e-12" in text
    assert ".param bit0=1 bit1=0 bit2=1" in text
    assert ".param code0=0 code1=1 code2=0 code3=0 code4=1" in text
    assert "7nm_SS.pm" in text and ".temp 125" in text
    assert ".subckt BUFx12f_ASAP7_75t_R" in text and str(spur.bench.DRIVERS) in text


def test_a_kit_cell_that_is_not_there_is_refused():
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        spur.compose(spur.RIPPLE_DECK, corner("tt"), {}, spur.RIPPLE_BLOCKS, ["nokit"])


def test_a_missing_ripple_file_is_refused(tmp_path):
    with pytest.raises(OSError):
        ngspice.read_columns(tmp_path / "ripple.txt", ["vctrl"])


def test_a_ripple_file_without_a_column_is_refused():
    with pytest.raises(ngspice.SimulationError, match="columns"):
        ngspice.read_columns(CASES / "ripple_short.txt", ["ref", "fb", "vctrl", "vc1", "vreg", "outp", "outn"])


def test_a_ripple_file_that_ends_in_nan_is_refused():
    with pytest.raises(ngspice.SimulationError, match="not a number"):
        ngspice.read_columns(CASES / "ripple_nan.txt", ["vctrl"])


def ripple_columns(amplitude, k=1, step=2e-12):
    time = np.arange(0, spur.FIRST_EDGE + (spur.SETTLE_CYCLES + spur.MEASURED_CYCLES + 0.3) * PERIOD, step)
    ripple = 0.4 + amplitude * np.sin(2 * np.pi * k * FREF * time + 1.0)
    clock = np.where(((time - spur.FIRST_EDGE) % PERIOD) < PERIOD / 2, 0.7, 0.0)
    ring = 0.2 * np.sin(2 * np.pi * 3e9 * time)
    return {"time": time, "ref": clock, "fb": clock, "vctrl": ripple, "vc1": np.full_like(time, 0.4), "vreg": ripple,
            "outp": 0.2 + ring, "outn": 0.2 - ring}


def test_the_bench_reads_its_sideband_from_the_rail(capsys):
    total = spur.ripple_figures(corner("tt"), ripple_columns(0.1e-3), 10e9, 20e9, 20e-6)
    assert total == pytest.approx(-53.98, abs=0.02)
    printed = ngspice.values(capsys.readouterr().out)
    assert printed["ref_spur_dbc"] == pytest.approx(-53.98, abs=0.01)
    assert printed["ref_spur_vctrl_dbc"] == pytest.approx(-53.98 + 20 * math.log10(2), abs=0.01)
    assert printed["vreg_ripple_mv"] == pytest.approx(0.1, rel=1e-3)
    assert printed["ring_frequency_ghz"] == pytest.approx(3.0, rel=1e-4)


def test_the_bench_reads_a_harmonic_at_its_order(capsys):
    total = spur.ripple_figures(corner("tt"), ripple_columns(0.1e-3, k=3), 10e9, 10e9, 20e-6)
    assert total == pytest.approx(20 * math.log10(10e9 * 0.1e-3 / (2 * 3 * FREF)), abs=0.02)
    printed = ngspice.values(capsys.readouterr().out)
    assert printed["vreg_ripple_k3_mv"] == pytest.approx(0.1, rel=1e-3)
    assert printed["vreg_ripple_mv"] < 1e-5


def test_the_bench_refuses_a_rail_with_a_nan():
    columns = ripple_columns(0.1e-3)
    columns["vreg"][len(columns["vreg"]) // 2] = math.nan
    with pytest.raises(ValueError, match="not finite"):
        spur.ripple_figures(corner("tt"), columns, 10e9, 10e9, 20e-6)


def test_a_curved_drift_is_taken_off_over_three_periods():
    time, signal = tone(0.2e-3)
    settling = 40e-6 * np.exp(-time / 4e-9)
    bent = spurmeasure.harmonics(time, signal + settling, FREF, 0.0, 3 * PERIOD, 2)[0]
    straight = spurmeasure.harmonics(time, signal + settling, FREF, 0.0, 2 * PERIOD, 2)[0]
    assert bent[0] == pytest.approx(0.2e-3, rel=0.01)
    assert abs(straight[0] - 0.2e-3) > abs(bent[0] - 0.2e-3)
