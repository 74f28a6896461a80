import math
import os
import re
import resource
import subprocess
import threading
from contextlib import contextmanager
from pathlib import Path

from .corners import ROOT

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models" / "ngspice"
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
KIT_CELLS = PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
BLOCKS = ROOT / "blocks"
BIAS_SOURCE = ROOT / "benches" / "bias_source.sp"
DONE = "coctile_run_complete"
STOP = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|unable to open|"
                   r"no such command|undefined parameter|too (few|many) parameters for subcircuit")


class SimulationError(RuntimeError):
    pass


class Ledger:
    """The CPU seconds of every child run of this process, each from the operating system's accounting of that
    child alone, with the thread that ran it, kept safe across threads."""

    def __init__(self):
        self.lock = threading.Lock()
        self.entries = []

    def add(self, name, seconds):
        with self.lock:
            self.entries.append((str(name), float(seconds), threading.get_ident()))

    def mark(self):
        with self.lock:
            return len(self.entries)

    def since(self, mark=0):
        with self.lock:
            return [(name, seconds) for name, seconds, _ in self.entries[mark:]]

    def total(self, mark=0, thread=None):
        """Seconds of the runs from mark on, of one thread's runs where thread is given."""
        with self.lock:
            return sum(seconds for _, seconds, by in self.entries[mark:] if thread is None or by == thread)


LEDGER = Ledger()


class Slots:
    """How many child runs of this process go at once: no limit until side_by_side sets one. A run takes a slot for
    itself, and a thread inside kept() holds one across every run it makes there, so that a chain of runs that the
    others wait on never queues behind theirs between its runs."""

    def __init__(self):
        self.free = None
        self.local = threading.local()

    @contextmanager
    def kept(self):
        depth = getattr(self.local, "depth", 0)
        # the limit is taken once, so that a slot is given back to the semaphore it came from
        free = self.free if depth == 0 else None
        if free is not None:
            free.acquire()
        self.local.depth = depth + 1
        try:
            yield
        finally:
            self.local.depth = depth
            if free is not None:
                free.release()


SLOTS = Slots()


@contextmanager
def side_by_side(count):
    """At most count child runs at once inside the block, which must end with every thread's runs done."""
    if SLOTS.free is not None:
        raise RuntimeError("a limit on the runs at once is already set")
    SLOTS.free = threading.BoundedSemaphore(count)
    try:
        yield SLOTS
    finally:
        SLOTS.free = None


def own_cpu():
    """This process's own user and system CPU seconds, its children left out."""
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def execute(command, name, **options):
    """Run a command to its end with stdout and stderr joined; return (exit code, output, CPU seconds).

    The CPU is the child's own user and system time, with its reaped children's, from os.wait4 on its pid, so
    runs that end meanwhile in other threads are not in it; it goes in LEDGER under name, a failed run too. The run
    takes one of SLOTS's slots while it goes."""
    with SLOTS.kept():
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, **options)
        try:
            output = process.stdout.read()
        finally:
            process.stdout.close()
            # wait4 reaps the child; Popen is told its exit code so that it never waits for the pid again
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            seconds = usage.ru_utime + usage.ru_stime
            LEDGER.add(name, seconds)
    return process.returncode, output, seconds


def spent(mark=0):
    """CPU seconds of the runs in LEDGER from mark on; a difference across a stretch holds only that stretch's
    runs where no other thread runs meanwhile."""
    return LEDGER.total(mark)


def spent_here(mark=0):
    """CPU seconds of this thread's runs in LEDGER from mark on, whatever the other threads run meanwhile."""
    return LEDGER.total(mark, threading.get_ident())


def under_signoff():
    return bool(os.environ.get("SIGNOFF_HEADER"))


def runs(bench):
    """Where a bench writes its runs: signoff's folder for the point when it runs the bench, else build/runs."""
    if under_signoff() and os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / bench
    return ROOT / "build" / "runs" / bench


def header(corner):
    """Models, temperature and corner parameters; under signoff its own header, with the temperature and supply of
    the point."""
    if under_signoff() and os.environ.get("SIGNOFF_CORNER") == corner.name:
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        text = re.sub(r"(?m)^\.temp .*$", f".temp {corner.temp}", text)
        text, found = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={corner.vdd}", text)
        if found != 1:
            raise SimulationError(f"the sign-off header {os.environ['SIGNOFF_HEADER']} sets vdd on {found} lines")
        return re.sub(r"(?m)^\.param cwire=.*$", f".param cwire={corner.cwire}", text)
    return "\n".join([
        f".include {MODELS / ('7nm_' + corner.process.upper() + '.pm')}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
        f".param rscale={corner.rscale}",
        f".param cscale={corner.cscale}",
        f".param cwire={corner.cwire}",
    ]) + "\n"


def with_parameters(text, values, source, form=""):
    """text with each of values, formatted by form, in place of its entry on the one .param line that sets it; a
    name that source sets on no line or on several fails."""
    for name, value in values.items():
        text, found = re.subn(rf"(?m)^(\.param .*?\b{re.escape(name)}=)\S+",
                              lambda match: f"{match[1]}{format(value, form)}", text)
        if found != 1:
            raise SimulationError(f"{source} sets {name} on {found} .param lines, not one")
    return text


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


def stop_time(log):
    """Time at which a run stopped with a time step too small, or None."""
    found = STOP.search(log)
    return float(found[1]) if found else None


def damped(text, options, deck):
    """text with options put after method=trap on its one trap options line, as a repeat of a stopped run takes
    them; deck names the deck where that line is missing or doubled."""
    changed, found = re.subn(r"(?m)^\.options method=trap ", f".options method=trap {options} ", text)
    if found != 1:
        raise SimulationError(f"{deck} has no trap options line to damp")
    return changed


def run(deck, folder, name="run"):
    """Run a deck whose .control block ends by echoing DONE; return the log text, or raise on any failure."""
    return timed_run(deck, folder, name)[0]


def timed_run(deck, folder, name="run"):
    """As run, and return (log, CPU seconds of this ngspice process alone)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    if not environment.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    code, log, seconds = execute(["ngspice", "-b", path.name], path, cwd=folder, env=environment)
    (folder / f"{name}.log").write_text(log)
    if code != 0:
        raise SimulationError(f"ngspice exited with {code}; see {folder / (name + '.log')}")
    if found := ERROR.search(log):
        raise SimulationError(f"ngspice reported '{found[0].strip()}'; see {folder / (name + '.log')}")
    if DONE not in log:
        raise SimulationError(f"ngspice stopped before the end of the run; see {folder / (name + '.log')}")
    return log, seconds


def written_state(path, run="run"):
    """[(node, volts)] of a state that a run wrote with wrnodev; a missing file, a line that is not a node voltage
    or a value that is not a number fails."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"the {run} wrote no {path}")
    found = []
    for line in path.read_text().splitlines():
        if not line.startswith(".ic"):
            continue
        match = re.match(r"^\.ic v\(([^)#\s]+)\) = (\S+)$", line)
        if not match:
            raise SimulationError(f"{path} holds a line that is not a node voltage: {line!r}")
        try:
            volts = float(match[2])
        except ValueError:
            raise SimulationError(f"{path} gives {match[1]} as {match[2]}") from None
        if not math.isfinite(volts):
            raise SimulationError(f"{path} gives {match[1]} as {match[2]}")
        found.append((match[1], volts))
    return found


def with_nodesets(text, lines):
    """The deck with the .nodeset lines ahead of its control block."""
    if text.count("\n.control\n") != 1:
        raise SimulationError("the deck has no single .control block to put the starting guess before")
    return text.replace("\n.control\n", "\n" + "\n".join(lines) + "\n\n.control\n")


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
