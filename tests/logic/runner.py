import os
from pathlib import Path

from cocotb_tools.runner import get_runner

from coctile.corners import ROOT

RTL = sorted((ROOT / "rtl").glob("*.sv"))
BUILD = ROOT / "build" / "logic"


def run(module, top, build, names, only=None):
    """Runs the cocotb module's tests on top in Icarus; (failures, messages) with a missing test as a failure."""
    runner = get_runner("icarus")
    runner.build(sources=RTL, hdl_toplevel=top, build_args=["-g2012"], build_dir=build, timescale=("1ps", "1ps"),
                 always=True, log_file=build / "build.log")
    results = build / "results.xml"
    if results.exists():
        results.unlink()
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]).rstrip(os.pathsep)}
    runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=build, results_xml=str(results),
                extra_env=env, seed=1, log_file=build / "test.log", testcase=only)
    if only:
        names = [name for name in names if name in only]
    return outcome(results, names)


def outcome(results, names):
    import xml.etree.ElementTree as tree

    if not Path(results).exists():
        return len(names), [f"no results: the bench did not run ({results})"]
    try:
        root = tree.parse(results).getroot()
    except tree.ParseError as error:
        return len(names), [f"unreadable results {results}: {error}"]
    cases = {}
    # a skipped test never counts as a pass
    for case in root.iter("testcase"):
        failed, message = False, ""
        for child in case:
            if child.tag in ("failure", "error", "skipped"):
                failed = True
                message = (child.get("message") or child.text or child.tag).strip()
        cases[case.get("name")] = (failed, message)
    messages = []
    failures = 0
    for name in names:
        if name not in cases:
            failures += 1
            messages.append(f"{name}: did not run")
        elif cases[name][0]:
            failures += 1
            messages.append(f"{name}: {cases[name][1][:400]}")
    return failures, messages
