import numpy as np

from coctile.corners import ROOT, corner
from coctile.loopmodel import C1_NOMINAL, C2_NOMINAL, R1_NOMINAL, Parameters

LEVELS = [0.32, 0.35, 0.39, 0.43, 0.46]
# frequency in GHz at clkout against VCTRL, tt 0.70 V 25 C, bands 0 to 7 (schematic)
TABLE = [
    [2.47, 2.94, 3.55, 4.13, 4.54],
    [1.90, 2.32, 2.88, 3.43, 3.82],
    [1.52, 1.88, 2.38, 2.88, 3.24],
    [1.27, 1.59, 2.03, 2.47, 2.79],
    [1.09, 1.36, 1.75, 2.14, 2.43],
    [0.95, 1.20, 1.54, 1.90, 2.16],
    [0.84, 1.07, 1.38, 1.70, 1.94],
    [0.76, 0.96, 1.25, 1.54, 1.76],
]
# ss 125 C reaches 3.0 GHz in band 0 at 0.392 V, ff -40 C in band 2 at 0.385 V
SCALE = {"tt": 1.0, "ss": 3.0 / 3.57, "ff": 3.0 / 2.33}
PFD_RESET = {"tt": 54.0e-12, "ss": 73.6e-12, "ff": 41.5e-12}


def parameters(name):
    """The ring-table stand-in for the model's parameters at a corner, written to tests/cases/logic/."""
    chosen = corner(name)
    bands = [list(np.polyfit(LEVELS, np.array(row) * 1e9 * SCALE[name], 2)) for row in TABLE]
    return Parameters(corner=name, temp=chosen.temp, fref=250e6, bands=bands, icp_unit=2e-6, icp_mismatch=0.024,
                      r1=R1_NOMINAL * chosen.rscale, c1=C1_NOMINAL * chosen.cscale, c2=C2_NOMINAL * chosen.cscale,
                      hreg_poles_hz=[155e6, 155e6], dac_zero=0.32, dac_lsb=0.14 / 63, comparator_offset=4e-3,
                      release_delay=50e-12, pfd_reset=PFD_RESET[name])


if __name__ == "__main__":
    for name in SCALE:
        parameters(name).to_json(ROOT / "tests" / "cases" / "logic" / f"ring-table-{name}.json")
