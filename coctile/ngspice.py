import math
import os
import re
import subprocess
from pathlib import Path

from .corners import ROOT

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
BLOCKS = ROOT / "blocks"
BIAS_SOURCE = ROOT / "benches" / "bias_source.sp"
DONE = "coctile_run_complete"
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|unable to open|"
                   r"no such command|undefined parameter|too (few|many) parameters for subcircuit")


class SimulationError(RuntimeError):
    pass


def under_signoff():
    return bool(os.environ.get("SIGNOFF_HEADER"))


def runs(bench):
    """Where a bench writes its runs: signoff's folder for the point when it runs the bench, else build/runs."""
    if under_signoff() and os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / bench
    return ROOT / "build" / "runs" / bench


def header(corner):
    """Models, temperature and corner parameters; under signoff its own header, with the temperature of the point."""
    if under_signoff() and os.environ.get("SIGNOFF_CORNER") == corner.name:
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        text = re.sub(r"(?m)^\.temp .*$", f".temp {corner.temp}", text)
        return re.sub(r"(?m)^\.param cwire=.*$", f".param cwire={corner.cwire}", text)
    return "\n".join([
        f".include {MODELS / ('7nm_' + corner.process.upper() + '.pm')}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f".param rscale={corner.rscale}",
        f".param cscale={corner.cscale}",
        f".param cwire={corner.cwire}",
    ]) + "\n"


def netlist(blocks):
    """The blocks' subcircuits: signoff's netlist when it runs the bench, else the files in blocks/."""
    if under_signoff():
        return f".include {os.environ['SIGNOFF_NETLIST']}\n"
    return "".join(f".include {BLOCKS / (name + '.sp')}\n" for name in blocks)


def bias_source():
    """The subcircuit of the 10 uA bias input as the product feeds it, for every deck that feeds ibias."""
    return f".include {BIAS_SOURCE}\n"


def kit_cells(names):
    """The named kit cells as ngspice reads them; under signoff they come in its netlist, from the bench's cell list."""
    if under_signoff():
        return ""
    text = KIT_CELLS.read_text()
    found = []
    for name in names:
        match = re.search(rf"(?ims)^\.subckt {re.escape(name)}\s.*?^\.ends\b[^\n]*", text)
        if not match:
            raise SimulationError(f"the kit has no cell {name}")
        # the cell's parasitic networks are separate subcircuits named PM_<cell>%<net>
        parts = re.findall(rf"(?ims)^\.subckt PM_{re.escape(name)}%\S*\s.*?^\.ends\b[^\n]*", text)
        for body in parts + [match[0]]:
            body = re.sub(r"(?m)^M(\S+)", r"NM\1", body)
            body = re.sub(r"(?i)\s+W=\S+|\s+\$[XY]=\S+", "", body)
            found.append(body)
    return "\n".join(found) + "\n"


def stopped_on_step(folder, name="run"):
    """True where the named run's log in folder shows ngspice's stop with a time step too small."""
    log = Path(folder) / f"{name}.log"
    return log.is_file() and "timestep too small" in log.read_text().lower()


def run(deck, folder, name="run"):
    """Run a deck whose .control block ends by echoing DONE; return the log text, or raise on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode}; see {folder / (name + '.log')}")
    if found := ERROR.search(log):
        raise SimulationError(f"ngspice reported '{found[0].strip()}'; see {folder / (name + '.log')}")
    if DONE not in log:
        raise SimulationError(f"ngspice stopped before the end of the run; see {folder / (name + '.log')}")
    return log


def values(log):
    """{name: last value} of the lines 'name = number' that a run printed."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def read_columns(path, names):
    """A wrdata file as {name: column}; wrdata repeats the time column before every vector."""
    import numpy as np

    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {table.shape[1]} columns, not {2 * len(names)} for {len(names)} vectors")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    if not all(map(math.isfinite, table[-1])):
        raise SimulationError(f"{path} ends in a value that is not a number")
    return columns
