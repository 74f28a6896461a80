import math
import re
import zlib

import numpy as np
import pytest

from coctile import loopmodel, mismatch
from coctile.corners import ROOT

CASES = ROOT / "tests" / "cases" / "mismatch"


def shifts(text):
    """{(subcircuit, device): delvtrand} of a seeded netlist."""
    found, current = {}, None
    for line in text.splitlines():
        if line.lower().startswith(".subckt"):
            current = line.split()[1]
        elif line.startswith("N"):
            match = re.search(r"delvtrand=(\S+)", line)
            found[(current, line.split()[0])] = float(match[1]) if match else None
    return found


# draw

def test_draw_repeats_the_generator_of_the_seed_and_the_cell():
    # crc32(b"cmp") is stated here so that a change of the hash shows
    assert zlib.crc32(b"cmp") == 0x3586C8BD
    expected = np.random.default_rng([7, 0x3586C8BD]).normal(0.0, 1.0, 3) * np.array([15e-3, 15e-3 / 2, 15e-3 / 3])
    assert mismatch.draw(7, "cmp", [1, 4, 9]) == pytest.approx(expected.tolist(), rel=1e-12)
    assert mismatch.draw(7, "cmp", [1, 4, 9]) == mismatch.draw(7, "CMP", [1, 4, 9])
    assert mismatch.draw(8, "cmp", [1, 4, 9]) != mismatch.draw(7, "cmp", [1, 4, 9])
    assert mismatch.draw(7, "cp", [1, 4, 9]) != mismatch.draw(7, "cmp", [1, 4, 9])


@pytest.mark.parametrize("fins, sigma", [(1, 15e-3), (2, 15e-3 / math.sqrt(2)), (4, 7.5e-3), (16, 3.75e-3)])
def test_draw_sigma_falls_as_the_root_of_the_fins(fins, sigma):
    values = np.array(mismatch.draw(3, "cmp", [fins] * 20000))
    # the sample's sigma lies within 0.5% of the true one at one standard error, so 3% catches a factor of root 2
    assert np.std(values) == pytest.approx(sigma, rel=0.03)
    assert abs(np.mean(values)) < 4 * sigma / math.sqrt(len(values))


@pytest.mark.parametrize("fins", [0, -2, 1.5, float("nan"), "4", True])
def test_draw_refuses_a_garbled_fin_count(fins):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(1, "cmp", [fins])


@pytest.mark.parametrize("seed", [-1, 1.0, "1", None])
def test_draw_refuses_a_garbled_seed(seed):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(seed, "cmp", [1])


@pytest.mark.parametrize("cell", ["", "  ", None, 3])
def test_draw_refuses_a_cell_without_a_name(cell):
    with pytest.raises(mismatch.MismatchError):
        mismatch.draw(1, cell, [1])


# netlist lines

def test_parameter_added_before_the_comment():
    line = "Nsrc psum gate_p vdd vdd pmos_rvt nfin=4 l=42n $ four fins a unit"
    assert mismatch.set_parameter(line, "delvtrand", "1e-3") == \
        "Nsrc psum gate_p vdd vdd pmos_rvt nfin=4 l=42n delvtrand=1e-3 $ four fins a unit"


def test_parameter_added_to_a_line_without_comment():
    assert mismatch.set_parameter("Nsrc a b c d nmos_lvt nfin=2", "delvtrand", "-2e-3") == \
        "Nsrc a b c d nmos_lvt nfin=2 delvtrand=-2e-3"


def test_existing_parameter_replaced_not_repeated():
    line = "Nsrc a b c d nmos_lvt nfin=2 DELVTRAND=0.5 l=42n $ old"
    result = mismatch.set_parameter(line, "delvtrand", "3e-3")
    assert result == "Nsrc a b c d nmos_lvt nfin=2 delvtrand=3e-3 l=42n $ old"
    assert result.lower().count("delvtrand") == 1


@pytest.mark.parametrize("line", ["", "$ only a comment", "Nlonely", "Nsrc a b delvtrand=1 delvtrand=2"])
def test_garbled_line_fails(line):
    with pytest.raises(mismatch.MismatchError):
        mismatch.set_parameter(line, "delvtrand", "1e-3")


# seeded netlists

def test_each_instance_of_a_subcircuit_draws_its_own_devices():
    text = (CASES / "nested.sp").read_text()
    seeded, devices = mismatch.mismatched(text, ["pair", "plain"], 5)
    found = shifts(seeded)
    one, two = found[("unit__pair_xone", "Nsource")], found[("unit__pair_xtwo", "Nsource")]
    assert one != two
    # each cell draws from its own generator, nested subcircuits where they are instantiated
    assert [path for path, _, _ in devices] == ["pair.nleft", "pair.xone.nsource", "pair.xone.nswitch",
                                                "pair.xtwo.nsource", "pair.xtwo.nswitch", "plain.nup", "plain.ndown"]
    assert [fins for _, fins, _ in devices] == [4, 4, 1, 16, 1, 2, 2]
    expected = mismatch.draw(5, "pair", [4, 4, 1, 16, 1]) + mismatch.draw(5, "plain", [2, 2])
    assert [shift for _, _, shift in devices] == pytest.approx(expected, rel=1e-6)
    assert one == pytest.approx(devices[1][2], rel=1e-6)
    # the existing offset of the switch is replaced by the draw
    assert found[("unit__pair_xone", "Nswitch")] == pytest.approx(devices[2][2], rel=1e-6)
    assert re.search(r"(?m)^Xone in out vss unit__pair_xone weight=1$", seeded)
    assert re.search(r"(?m)^Xtwo in out vss unit__pair_xtwo weight=4$", seeded)


def test_cells_left_out_stay_as_they_were():
    text = (CASES / "nested.sp").read_text()
    found = shifts(mismatch.mismatched(text, ["pair"], 5)[0])
    assert found[("other", "Nkept")] is None
    assert found[("plain", "Nup")] is None
    assert found[("unit", "Nswitch")] == 0.5


def test_seed_changes_every_draw_and_repeats():
    text = (CASES / "nested.sp").read_text()
    first = mismatch.mismatched(text, ["pair", "plain"], 1)
    assert mismatch.mismatched(text, ["pair", "plain"], 1) == first
    second = mismatch.mismatched(text, ["pair", "plain"], 2)[1]
    assert all(a[2] != b[2] for a, b in zip(first[1], second))


def test_cells_given_in_either_order_keep_their_draws():
    text = (CASES / "nested.sp").read_text()
    forward = dict((path, shift) for path, _, shift in mismatch.mismatched(text, ["pair", "plain"], 3)[1])
    backward = dict((path, shift) for path, _, shift in mismatch.mismatched(text, ["plain", "pair"], 3)[1])
    alone = dict((path, shift) for path, _, shift in mismatch.mismatched(text, ["plain"], 3)[1])
    assert forward == backward
    assert alone == {path: shift for path, shift in forward.items() if path.startswith("plain.")}


def test_comparator_draws_stay_when_the_pump_gains_a_device():
    cells = ["pfd", "cp", "reg", "cmp"]
    text = "".join((ROOT / "blocks" / f"{name}.sp").read_text() + "\n" for name in cells)
    grown = re.sub(r"(?im)^(\.subckt cp\b.*)$", r"\1\nNadded vdd vdd vdd vdd pmos_lvt nfin=3", text, count=1)
    before = mismatch.mismatched(text, cells, 4)[1]
    after = mismatch.mismatched(grown, cells, 4)[1]
    assert len(after) == len(before) + 1
    assert "cp.nadded" in [path for path, _, _ in after]

    def of(devices, cell):
        return [(path, shift) for path, _, shift in devices if path.startswith(cell + ".")]

    assert len(of(before, "cmp")) > 20
    assert of(after, "cmp") == of(before, "cmp")
    assert of(after, "reg") == of(before, "reg")
    assert of(after, "pfd") == of(before, "pfd")


def test_given_offsets_replace_the_draw():
    text = (CASES / "nested.sp").read_text()
    _, devices = mismatch.mismatched(text, ["plain"], 1, lambda plan: [0.0, 4e-3])
    assert devices == [("plain.nup", 2, 0.0), ("plain.ndown", 2, 4e-3)]
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched(text, ["plain"], 1, lambda plan: [0.0])


def test_project_pump_gets_five_unit_copies():
    text = (ROOT / "blocks" / "cp.sp").read_text()
    _, devices = mismatch.mismatched(text, ["cp"], 1)
    sources = {path: fins for path, fins, _ in devices if path.endswith(".nsrc")}
    assert sources == {f"cp.xb{bit}.nsrc": 4 * 2 ** bit for bit in range(5)}


@pytest.mark.parametrize("case, cells", [("no_fins.sp", ["broken"]), ("no_ends.sp", ["open"]),
                                         ("unknown_parameter.sp", ["sized"]), ("nested.sp", ["missing"])])
def test_garbled_netlist_fails(case, cells):
    with pytest.raises(mismatch.MismatchError):
        mismatch.mismatched((CASES / case).read_text(), cells, 1)


# reductions

@pytest.mark.parametrize("values", [{1: 2e-12, 2: -5e-12, 3: 4e-12}, {3: 4e-12, 2: -5e-12, 1: 2e-12}])
def test_worst_is_the_largest_magnitude_in_either_order(values):
    assert mismatch.worst(values) == (2, -5e-12)


@pytest.mark.parametrize("values", [{1: 5e-12, 2: -1e-12}, {2: -1e-12, 1: 5e-12}])
def test_worst_keeps_a_positive_worst(values):
    assert mismatch.worst(values) == (1, 5e-12)


@pytest.mark.parametrize("values", [{}, {1: float("nan")}, {1: 1.0, 2: None}, {1: "3"}, {1: float("inf")}])
def test_worst_of_garbled_values_fails(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst(values)


def test_three_sigma_about_the_mean():
    values = [1.0, 2.0, 3.0, 4.0]
    assert mismatch.three_sigma(values) == pytest.approx(2.5 + 3 * np.std(values, ddof=1))
    assert mismatch.three_sigma([-v for v in values]) == pytest.approx(2.5 + 3 * np.std(values, ddof=1))


@pytest.mark.parametrize("values", [[1.0, 2.0], [1.0, float("nan"), 2.0], []])
def test_three_sigma_of_garbled_values_fails(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.three_sigma(values)


# static phase error

def test_matched_pump_and_detector_lock_at_zero():
    assert mismatch.static_phase_error(18e-6, 18e-6, 54e-12, 54e-12) == 0.0


def test_strong_up_locks_with_feedback_early():
    # 1% more UP over a 50 ps overlap: DN must run 0.5 ps longer, at the DN current
    assert mismatch.static_phase_error(1.01e-5, 1e-5, 50e-12, 50e-12) == pytest.approx(-0.5e-12, rel=1e-9)
    assert mismatch.static_phase_error(1e-5, 1.01e-5, 50e-12, 50e-12) == pytest.approx(0.5e-12, rel=1e-9)


def test_detector_skew_enters_as_the_width_difference():
    assert mismatch.static_phase_error(1e-5, 1e-5, 52e-12, 50e-12) == pytest.approx(-2e-12, rel=1e-9)
    assert mismatch.static_phase_error(1e-5, 1e-5, 50e-12, 52e-12) == pytest.approx(2e-12, rel=1e-9)


@pytest.mark.parametrize("mismatch_share", [0.05, -0.05])
def test_equation_is_the_lock_point_of_the_model(mismatch_share):
    # band b runs at (12 - b) x 250 MHz at 0.39 V with 14 GHz/V, so band 0 locks at 0.39 V with N = 12
    bands = [[14e9, (12 - band) * 250e6 - 14e9 * 0.39] for band in range(8)]
    values = loopmodel.Parameters(corner="tt", temp=25.0, fref=250e6, bands=bands, icp_unit=2e-6,
                                  icp_mismatch=mismatch_share, r1=2.5e3, c1=44e-12, c2=1.1e-12,
                                  hreg_poles_hz=[150e6, 400e6], dac_zero=0.32, dac_lsb=0.14 / 63,
                                  comparator_offset=0.0, release_delay=0.0, pfd_reset=50e-12)
    loop = loopmodel.Loop(values, 12, 0, 0.39)
    errors = [loop.step(8).phase_error for _ in range(500)]
    up, down = values.pump(8, 0.39)
    expected = mismatch.static_phase_error(up, down, 50e-12, 50e-12)
    assert abs(expected) > 2e-12
    assert errors[-1] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("arguments", [(0.0, 1e-5, 5e-11, 5e-11), (1e-5, -1e-5, 5e-11, 5e-11),
                                       (1e-5, 1e-5, float("nan"), 5e-11), (1e-5, 1e-5, 5e-11, None)])
def test_garbled_pump_or_detector_fails(arguments):
    with pytest.raises(mismatch.MismatchError):
        mismatch.static_phase_error(*arguments)


# the loop's own offset with each seed's shift

def test_each_seed_shift_lands_on_the_loop_offset():
    moved = mismatch.with_offset(-8e-12, {1: 2e-12, 2: -3e-12}, 0.5e-12)
    assert moved[1] == pytest.approx(-6.5e-12, rel=1e-12)
    assert moved[2] == pytest.approx(-11.5e-12, rel=1e-12)


def test_shift_sign_follows_the_copy_not_the_nominal():
    # a nominal and a copy swapped give the opposite shift
    assert mismatch.with_offset(0.0, {1: 3e-12}, 1e-12)[1] == pytest.approx(2e-12, rel=1e-12)
    assert mismatch.with_offset(0.0, {1: 1e-12}, 3e-12)[1] == pytest.approx(-2e-12, rel=1e-12)


@pytest.mark.parametrize("offset, copies, nominal", [
    (float("nan"), {1: 1e-12}, 0.0), (0.0, {1: None}, 0.0), (0.0, {}, 0.0), (0.0, {1: 1e-12}, float("inf")),
    (True, {1: 1e-12}, 0.0)])
def test_missing_or_garbled_offsets_fail(offset, copies, nominal):
    with pytest.raises(mismatch.MismatchError):
        mismatch.with_offset(offset, copies, nominal)


def lock_figures(static):
    return {"devices": 1, "up": 18e-6, "down": 18e-6, "up_width": 54e-12, "down_width": 54e-12, "static": static}


def printed_values(text):
    from coctile import ngspice
    return ngspice.values(text)


@pytest.mark.parametrize("order", [(1, 2, 3, 4, 5, 6), (6, 5, 4, 3, 2, 1)])
def test_static_row_is_three_sigma_of_the_moved_seeds_in_either_order(capsys, order):
    from benches import mismatch as bench
    shifts = {1: 1e-12, 2: -2e-12, 3: 3e-12, 4: 0.0, 5: -1e-12, 6: 5e-12}
    copies = {None: lock_figures(0.5e-12), **{seed: lock_figures(0.5e-12 + shifts[seed]) for seed in order}}
    assert bench.static_row(-8e-12, copies)
    found = printed_values(capsys.readouterr().out)
    moved = np.array([-8e-12 + shifts[seed] for seed in range(1, 7)])
    assert found["mismatch_static_phase_error_ps"] == pytest.approx(
        (abs(moved.mean()) + 3 * moved.std(ddof=1)) * 1e12, abs=2e-3)
    assert found["mismatch_static_phase_error_worst_seed"] == 2
    assert found["mismatch_static_phase_error_worst_signed_ps"] == pytest.approx(-10.0, abs=2e-3)
    assert found["mismatch_loop_offset_ps"] == pytest.approx(-8.0, abs=2e-3)


def test_a_missed_seed_leaves_the_row_unprinted(capsys):
    from benches import mismatch as bench
    copies = {None: lock_figures(0.0), **{seed: lock_figures(1e-12 * seed) for seed in range(1, 6)},
              6: "ngspice reported 'timestep too small'"}
    assert not bench.static_row(0.0, copies)
    out = capsys.readouterr().out
    assert "miss: seed 6" in out
    assert "mismatch_static_phase_error_ps" not in printed_values(out)
    assert printed_values(out)["mismatch_seeds_missed"] == 1


def test_a_missed_nominal_copy_leaves_the_row_unprinted(capsys):
    from benches import mismatch as bench
    copies = {None: "the pump gives UP -3.9e-11 A and DN -2.7e-11 A",
              **{seed: lock_figures(1e-12 * seed) for seed in range(1, 7)}}
    assert not bench.static_row(0.0, copies)
    out = capsys.readouterr().out
    assert "miss: the nominal copy" in out
    assert "mismatch_static_phase_error_ps" not in printed_values(out)


def test_lock_copies_keep_a_failing_copy_as_its_error(monkeypatch, tmp_path):
    from benches import mismatch as bench

    def copy(corner, text, seed, folder, level, code):
        if seed in (None, 3):
            raise bench.ngspice.SimulationError(f"copy {seed} failed")
        return lock_figures(1e-12)

    monkeypatch.setattr(bench, "lock_copy", copy)
    monkeypatch.setattr(bench, "source_netlist", lambda: "")
    found = bench.lock_copies(None, 0.399, 9, tmp_path)
    assert found[None] == "copy None failed" and found[3] == "copy 3 failed"
    assert set(found) == {None, *bench.SEEDS}


def test_a_subcircuit_repeated_word_for_word_is_read_once():
    cell = ".subckt inv a y vdd vss\nNn y a vss vss nmos_lvt nfin=2\nNp y a vdd vdd pmos_lvt nfin=2\n.ends inv\n"
    top = ".subckt pair a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends pair\n"
    found = mismatch.subcircuits(cell + top + cell)
    assert sorted(found) == ["inv", "pair"] and len(found["inv"][1]) == 2
    # a repeat with another size, in either order, is refused
    other = cell.replace("nfin=2\n.ends", "nfin=4\n.ends")
    for text in (cell + other, other + cell):
        with pytest.raises(mismatch.MismatchError):
            mismatch.subcircuits(text)
    with pytest.raises(mismatch.MismatchError):
        mismatch.subcircuits(cell + cell.replace(".ends inv\n", ""))
