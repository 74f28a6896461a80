import argparse
import re
import sys
from pathlib import Path

# the leak that tests/faults/lock_leak.patch plants from VCTRL to ground, and the reference period
LEAK = 50e-9
PERIOD = 4e-9
# how far the static phase error's move may lie from the leak's I Tref / Icp
TOLERANCE = 2e-12


def figure(text, name):
    """A figure printed once as `name = number` in a bench's output."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)$", text)
    if len(found) != 1:
        raise ValueError(f"the output prints {name} {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"{name} = {found[0]} is not a number") from None


def expected_move(pump_current, leak=LEAK, period=PERIOD):
    """The lock's move towards late feedback that a leak from VCTRL to ground asks of the pump: I Tref / Icp."""
    if not pump_current > 0 or not leak > 0:
        raise ValueError("the pump's current and the leak must be positive")
    return leak * period / pump_current


def leak_check(without, planted, tolerance=TOLERANCE):
    """(move, expected, pass) of the signed static phase error from the loop bench's output without the leak to
    its output with it, against I Tref / Icp at the pump current of the run without it."""
    before = figure(without, "static_phase_error_signed_ps") * 1e-12
    after = figure(planted, "static_phase_error_signed_ps") * 1e-12
    expected = expected_move(figure(without, "lock_point_pump_current_ua") * 1e-6)
    move = after - before
    return move, expected, abs(move - expected) <= tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.lock_leak")
    parser.add_argument("without", help="the loop bench's output without the leak")
    parser.add_argument("planted", help="the loop bench's output with the leak planted")
    args = parser.parse_args(argv)
    move, expected, passed = leak_check(Path(args.without).read_text(), Path(args.planted).read_text())
    print(f"leak_static_phase_error_move_ps = {move * 1e12:.3f}")
    print(f"leak_expected_move_ps = {expected * 1e12:.3f}")
    print(f"leak_move_ok = {int(passed)}")
    return 0 if passed else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"leak check failed: {error}", file=sys.stderr)
        sys.exit(1)
