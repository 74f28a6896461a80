import struct

import numpy as np
import pytest

from coctile import plots


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_tuning_curves_write_a_png(tmp_path):
    vctrl = np.linspace(0.32, 0.46, 8)
    curves = [(vctrl, 1.5e9 + band * 0.2e9 + 8e9 * (vctrl - 0.32)) for band in range(3)]
    path = plots.tuning_curves(curves, ["band 0", "band 1", "band 2"], tmp_path / "tuning.png",
                               "ring tuning, tt 25 C", window=(0.35, 0.43),
                               targets=[1.75e9, 2.0e9])
    assert path.stat().st_size > 0
    assert png_size(path) == (800, 500)


def test_lock_transient_writes_a_png(tmp_path):
    times = np.arange(200) * 4e-9
    errors = 500e-12 * np.exp(-times / 50e-9)
    vctrl_time = np.linspace(0, 800e-9, 1000)
    path = plots.lock_transient(times, errors, vctrl_time, 0.39 + 0.01 * np.exp(-vctrl_time / 50e-9),
                                tmp_path / "lock.png", "lock from preset, tt 25 C")
    assert path.stat().st_size > 0
    assert png_size(path) == (800, 500)


def test_phase_noise_by_source_writes_a_png(tmp_path):
    offsets = np.logspace(4, 8, 41)
    sources = {"ring": -60 - 20 * np.log10(offsets / 1e4), "R1": -80 - 20 * np.log10(offsets / 1e4)}
    path = plots.phase_noise_by_source(offsets, sources, tmp_path / "noise.png", "phase noise, ss 125 C")
    assert path.stat().st_size > 0
    assert png_size(path) == (800, 500)


def test_plots_refuse_garbled_input(tmp_path):
    with pytest.raises(ValueError):
        plots.tuning_curves([([0.3, 0.4], [1e9])], ["band 0"], tmp_path / "a.png", "tuning")
    with pytest.raises(ValueError):
        plots.tuning_curves([([0.3, 0.4], [1e9, 2e9])], [], tmp_path / "b.png", "tuning")
    with pytest.raises(ValueError):
        plots.lock_transient([], [], [0.0], [0.4], tmp_path / "c.png", "lock")
    with pytest.raises(ValueError):
        plots.phase_noise_by_source([0.0, 1e4], {"ring": [-60.0, -80.0]}, tmp_path / "d.png", "noise")
    with pytest.raises(ValueError):
        plots.phase_noise_by_source([1e4], {}, tmp_path / "e.png", "noise")
    assert not list(tmp_path.iterdir())
