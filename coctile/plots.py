from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

SIZE = (8, 5)
DPI = 100


def _pair(x, y, names):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or len(x) == 0 or x.shape != y.shape:
        raise ValueError(f"{names[0]} and {names[1]} must be non-empty and of one length, "
                         f"not {x.shape} and {y.shape}")
    return x, y


def _save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def tuning_curves(curves, labels, path, title, window=None, targets=()):
    """Frequency against VCTRL, one line per band; the window (low, high) in volts is shaded
    and the target frequencies in Hz are drawn dashed, if given."""
    curves = [_pair(vctrl, freq, ("vctrl", "frequency")) for vctrl, freq in curves]
    labels = list(labels)
    if not curves or len(labels) != len(curves):
        raise ValueError(f"{len(curves)} curves and {len(labels)} labels")
    figure, axes = plt.subplots(figsize=SIZE)
    if window is not None:
        axes.axvspan(window[0], window[1], color="0.9", label="aim window")
    for target in targets:
        axes.axhline(float(target) / 1e9, color="0.4", linestyle="--", linewidth=0.6)
    for (vctrl, freq), label in zip(curves, labels):
        axes.plot(vctrl, freq / 1e9, marker=".", label=label)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small", ncol=2)
    figure.tight_layout()
    return _save(figure, path)


def lock_transient(times, errors, vctrl_time, vctrl, path, title):
    """Phase error per reference cycle (ps) over VCTRL (V), both against time (ns)."""
    times, errors = _pair(times, errors, ("times", "errors"))
    vctrl_time, vctrl = _pair(vctrl_time, vctrl, ("vctrl_time", "vctrl"))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(times * 1e9, errors * 1e12, marker=".", linewidth=0.8)
    upper.axhline(0, color="0.5", linewidth=0.5)
    upper.set_ylabel("phase error (ps)")
    upper.set_title(title)
    upper.grid(True, alpha=0.3)
    lower.plot(vctrl_time * 1e9, vctrl, linewidth=0.8)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("VCTRL (V)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    return _save(figure, path)


def phase_noise_by_source(offsets, sources, path, title):
    """Phase noise in dBc/Hz against offset frequency (log scale), one line per source."""
    offsets = np.asarray(offsets, dtype=float)
    if not sources:
        raise ValueError("no noise sources")
    figure, axes = plt.subplots(figsize=SIZE)
    for name, density in sources.items():
        offset, density = _pair(offsets, density, ("offsets", name))
        if np.any(offset <= 0):
            plt.close(figure)
            raise ValueError("offsets must be positive for a logarithmic axis")
        axes.semilogx(offset, density, label=name)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize="small")
    figure.tight_layout()
    return _save(figure, path)
