import argparse
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

from coctile import ngspice
from coctile.corners import ROOT

RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "coctile_logic"
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
BENCHES = [("tests.logic.cases", TOP), ("tests.logic.arithmetic_cases", "arithmetic")]
WARNING = re.compile(r"^%(Warning|Error)", re.M)
RESET_RESULT = re.compile(r"^reset failures = (\d+)\s*$", re.M)
RULE_CHECK = re.compile(r"^rule check: N = (\d+) band (\d) captured (\d+) predicted (\d+) error ([+-]\d+)"
                        r"(?: \((off the levels|reading behind|off its level)\))?$")


def lint():
    """Verilator's warnings and errors under -Wall, each one a failure."""
    result = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *map(str, RTL)],
                            capture_output=True, text=True)
    return lint_findings(result.stdout + result.stderr, result.returncode)


def lint_findings(text, returncode):
    found = [line for line in text.splitlines() if WARNING.match(line) and "Exiting due to" not in line]
    if returncode != 0 and not found:
        found = [text.strip()[:400] or f"verilator exited with {returncode}"]
    return found


def reset_test(folder):
    """The Icarus reset test with the divided clock stopped: one failure for any unknown output, or for a run
    that did not finish."""
    image = folder / "reset_test.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(RESET_TEST),
                               *map(str, RTL)], capture_output=True, text=True)
    if compiled.returncode != 0:
        return [f"iverilog: {(compiled.stdout + compiled.stderr).strip()[:400]}"]
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    return reset_findings(result.stdout + result.stderr, result.returncode)


def reset_findings(text, returncode):
    found = RESET_RESULT.findall(text)
    if returncode != 0 or len(found) != 1:
        return [f"the reset test did not finish: {text.strip()[-400:]}"]
    if int(found[0]):
        details = [line for line in text.splitlines() if line.startswith(("unknown", "the loop"))]
        return [f"{found[0]} failed samples after reset; " + "; ".join(details[:3])]
    return []


def names(module):
    """The cocotb tests that a bench module defines, so that one that never ran counts as failed."""
    path = ROOT / Path(*module.split(".")).with_suffix(".py")
    return re.findall(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", path.read_text(), re.M)


def cocotb_benches(folder, only=None):
    misses, failures = [], 0
    try:
        from tests.logic.runner import run
    except ImportError as error:
        wanted = [name for module, _ in BENCHES for name in names(module)]
        return len(wanted), [f"cocotb cannot run: {error}"]
    for module, top in BENCHES:
        wanted = names(module)
        if not wanted:
            failures += 1
            misses.append(f"{module}: no tests found")
            continue
        if only:
            wanted = [name for name in wanted if name in only]
            if not wanted:
                continue
        try:
            count, messages = run(module, top, folder / top, wanted, only=wanted if only else None)
        except Exception as error:
            count, messages = len(wanted), [f"{module}: {type(error).__name__}: {error}"]
        failures += count
        misses += messages
        misses += figures(folder / top / "test.log", top)
    return failures, misses


def figures(log, top):
    """The cases' own figure lines from a cocotb log, as notes."""
    if not log.exists():
        return []
    pattern = re.compile(rf"INFO\s+cocotb\.{re.escape(top)}\s+(.*)$")
    return [f"note: {match[1].strip()}" for line in log.read_text().splitlines() if (match := pattern.search(line))]


def rule_checks(text):
    """(errors, others) of the plant's rule checks in a cocotb log: the capture less the predicted code of each
    check on the levels' curves with the reading followed, and the count of the others; a garbled check line or an
    error that is not the capture less the prediction fails."""
    errors, others = [], 0
    for line in text.splitlines():
        start = line.find("rule check:")
        if start < 0:
            continue
        match = RULE_CHECK.match(line[start:].strip())
        if not match:
            raise ValueError(f"unparsed rule check: {line.strip()!r}")
        captured, predicted, error = int(match[3]), int(match[4]), int(match[5])
        if captured - predicted != error:
            raise ValueError(f"a rule check's error is not its capture less its prediction: {line.strip()!r}")
        if match[6]:
            others += 1
        else:
            errors.append(error)
    return errors, others


def rule_check_summary(log):
    """(worst, count, others) of the rule checks in the top's log, the worst in magnitude of those on the levels
    with the reading followed; a missing log, no such check or a garbled one is an error."""
    if not log.exists():
        raise ValueError(f"there is no log {log} to read the rule checks from")
    errors, others = rule_checks(log.read_text())
    if not errors:
        raise ValueError(f"no rule check on the levels with the reading followed in {log} ({others} others)")
    return max(errors, key=abs), len(errors), others


def main():
    parser = argparse.ArgumentParser(description="Lint, cocotb bench around the loop model and reset test "
                                                 "of the control logic; prints failures = N")
    parser.add_argument("--only", nargs="*", help="run only these cocotb tests (while working)")
    arguments = parser.parse_args()
    folder = ngspice.runs("logic")
    folder.mkdir(parents=True, exist_ok=True)
    sys.path.insert(0, str(ROOT))
    start = time.process_time()
    failures = 0
    for part, check in (("lint", lint), ("reset test", lambda: reset_test(folder))):
        try:
            found = check()
        except FileNotFoundError as error:
            found = [f"missing tool: {error.filename}"]
        failures += len(found)
        print(f"{part}: {len(found)} failed" + "".join(f"\n  {line}" for line in found))
    count, misses = cocotb_benches(folder, arguments.only)
    failures += count
    failed = [line for line in misses if not line.startswith("note: ")]
    notes = [line for line in misses if line.startswith("note: ")]
    print(f"cocotb bench: {count} failed" + "".join(f"\n  {line}" for line in failed + notes))
    if not arguments.only:
        try:
            worst, count, others = rule_check_summary(folder / TOP / "test.log")
            print(f"rule check: worst {worst:+d} codes over {count} captures on the levels with the reading followed, "
                  f"{others} others")
            print(f"rule_check_worst_codes = {abs(worst)}")
        except ValueError as error:
            failures += 1
            print(f"rule check: 1 failed\n  {error}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    children = used.ru_utime + used.ru_stime
    print(f"cpu: {time.process_time() - start + children:.1f} s")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
