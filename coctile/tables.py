import math
from collections import namedtuple
from pathlib import Path

import numpy as np

from .corners import ROOT

TABLES = ROOT / "tables"
GMID_COLUMNS = ("device", "nfin", "l_nm", "vds_v", "vgs_v", "id_a", "gm_s", "gds_s", "gm_id", "id_per_fin_a")
DELAY_COLUMNS = ("device", "nfin", "rail_v", "load_ff", "tpd_ps", "tr_ps", "tf_ps", "current_ua")
# the delay table is interpolated only between rails of the fine 20 mV sweep
RAIL_SPACING = 0.021

Curve = namedtuple("Curve", "vgs id gm gds gm_id id_per_fin")
Delay = namedtuple("Delay", "rail load_ff tpd_ps tr_ps tf_ps current_ua")


def read_table(path, columns):
    """Rows of a generated table as dicts; lines starting with # are skipped and every other field must be a number."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no table {path}; make tables writes it")
    rows = []
    header = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            if tuple(fields) != tuple(columns):
                raise ValueError(f"{path}:{number}: columns {','.join(fields)} are not {','.join(columns)}")
            header = fields
            continue
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, not {len(columns)}")
        row = {"device": fields[0]}
        if not fields[0]:
            raise ValueError(f"{path}:{number}: no device name")
        for name, field in zip(columns[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} is '{field}', not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            row[name] = value
        rows.append(row)
    if header is None or not rows:
        raise ValueError(f"{path} holds no rows")
    return rows


def corner_name(corner):
    return corner if isinstance(corner, str) else corner.name


def gmid(corner, device, nfin, l_nm, vds, folder=TABLES):
    """The |VGS| sweep of one device (for example nmos_lvt) at one fin count, length (nm) and |VDS| (V)."""
    path = Path(folder) / f"gmid_{corner_name(corner)}.csv"
    rows = [row for row in read_table(path, GMID_COLUMNS) if row["device"] == device and row["nfin"] == nfin
            and row["l_nm"] == l_nm and abs(row["vds_v"] - vds) < 1e-6]
    if not rows:
        raise ValueError(f"{path} has no {device} with nfin={nfin}, l={l_nm} nm, |vds|={vds} V")
    rows.sort(key=lambda row: row["vgs_v"])
    return Curve(*(np.array([row[name] for row in rows])
                   for name in ("vgs_v", "id_a", "gm_s", "gds_s", "gm_id", "id_per_fin_a")))


def delay(corner, device, nfin, rail, folder=TABLES):
    """Inverter figures of one flavour (lvt, slvt, rvt) and fin count at a rail, linear between 20 mV points."""
    path = Path(folder) / f"delay_{corner_name(corner)}.csv"
    rows = sorted((row for row in read_table(path, DELAY_COLUMNS) if row["device"] == device and row["nfin"] == nfin),
                  key=lambda row: row["rail_v"])
    if not rows:
        raise ValueError(f"{path} has no {device} inverter with nfin={nfin}")
    fields = ("rail_v", "load_ff", "tpd_ps", "tr_ps", "tf_ps", "current_ua")
    for row in rows:
        if abs(row["rail_v"] - rail) < 1e-6:
            return Delay(*(row[name] for name in fields))
    for lower, upper in zip(rows, rows[1:]):
        if lower["rail_v"] < rail < upper["rail_v"] and upper["rail_v"] - lower["rail_v"] <= RAIL_SPACING:
            weight = (rail - lower["rail_v"]) / (upper["rail_v"] - lower["rail_v"])
            return Delay(*(lower[name] + weight * (upper[name] - lower[name]) for name in fields))
    raise ValueError(f"{path} does not cover a {device} nfin={nfin} inverter at {rail} V")
