import subprocess
import sys
from pathlib import Path

import pytest

from benches import wire
from coctile.corners import ROOT

CASES = ROOT / "tests" / "cases" / "wire"


def test_every_cwire_of_a_netlist_is_doubled_and_counted():
    text = "Cw_a a vss {cwire}\nCw_b b vss {cwire}\nR1 a b {1k*rscale}\nCw_c c vss {cwire}\n"
    doubled, edits = wire.double_cwire(text)
    assert edits == 3
    assert doubled.count("{2*cwire}") == 3
    assert "{cwire}" not in doubled
    assert "R1 a b {1k*rscale}" in doubled


def test_a_netlist_without_cwire_fails():
    with pytest.raises(ValueError, match="no use of cwire"):
        wire.double_cwire("R1 a b {1k*rscale}\nC1 a vss {2f*cscale}\n")


def test_cwire_inside_a_longer_expression_is_doubled_in_place():
    doubled, edits = wire.double_cwire("Cw_x x vss {cwire*3+0.1f}\nCw_y y vss {cwire}\n")
    assert edits == 2
    assert "Cw_x x vss {(2*cwire)*3+0.1f}" in doubled
    assert "Cw_y y vss {2*cwire}" in doubled


def test_a_cwire_outside_braces_fails_instead_of_staying_single():
    with pytest.raises(ValueError, match="2 uses of cwire but 1"):
        wire.double_cwire("Cw_a a vss {cwire}\n.param cload=cwire\n")


def test_a_comment_naming_cwire_is_not_a_use():
    doubled, edits = wire.double_cwire("* every net carries {cwire}\nCw_a a vss {cwire} $ {cwire} here too\n")
    assert edits == 1
    assert doubled.startswith("* every net carries {cwire}\n")


def test_a_cwire_named_longer_is_not_a_use():
    with pytest.raises(ValueError, match="no use of cwire"):
        wire.double_cwire("C1 a vss {cwire_extra}\n")


@pytest.mark.parametrize("block", wire.DOUBLED)
def test_the_blocks_edit_count_matches_their_cwire_lines(block):
    text = (ROOT / "blocks" / f"{block}.sp").read_text()
    lines = sum(1 for line in text.splitlines() if "{cwire}" in line and not line.startswith("*"))
    doubled, edits = wire.double_cwire(text)
    assert edits == lines > 0
    assert "{cwire}" not in doubled


def test_the_copy_doubles_the_three_blocks_only(tmp_path):
    source = tmp_path / "source"
    (source / "blocks").mkdir(parents=True)
    for block in ("ring", "div", "pfd", "cp"):
        (source / "blocks" / f"{block}.sp").write_text(f"Cw_{block} {block} vss {{cwire}}\n")
    (source / "untracked.sp").write_text("Cw x vss {cwire}\n")
    subprocess.run(["git", "init", "-q", str(source)], check=True)
    subprocess.run(["git", "-C", str(source), "add", "blocks"], check=True)
    edits = wire.copy_tree(source, tmp_path / "twice", 2)
    assert edits == {"ring": 1, "div": 1, "pfd": 1}
    for block in ("ring", "div", "pfd"):
        assert "{2*cwire}" in (tmp_path / "twice" / "blocks" / f"{block}.sp").read_text()
    assert (tmp_path / "twice" / "blocks" / "cp.sp").read_text() == "Cw_cp cp vss {cwire}\n"
    assert not (tmp_path / "twice" / "untracked.sp").exists()
    assert wire.copy_tree(source, tmp_path / "once", 1) == {}
    assert (tmp_path / "once" / "blocks" / "ring.sp").read_text() == "Cw_ring ring vss {cwire}\n"


def test_figures_are_read_from_the_printed_lines():
    figures, reason = wire.read_figures((CASES / "ring_stdout.txt").read_text(), 0)
    assert reason is None
    assert figures["f_max_ghz"] == pytest.approx(3.967)
    assert figures["aim_margin_mv"] == pytest.approx(5.8)
    assert "f_min_ghz" not in figures


def test_a_garbled_line_is_no_number():
    figures, _ = wire.read_figures("f_max_ghz = 3.9\nf_max_ghz = 3.9 GHz\nf_min_ghz = nan\naim_margin_mv = -inf\n"
                                   "overlap_min_pct = 5.1.2\n", 0)
    assert figures == {"f_max_ghz": None, "f_min_ghz": None, "aim_margin_mv": None, "overlap_min_pct": None}


def test_a_failed_run_gives_no_figures():
    figures, reason = wire.read_figures("f_max_ghz = 3.9\n", 1, "Traceback\nSimulationError: timestep too small\n")
    assert figures == {}
    assert reason == "run failed (exit 1): SimulationError: timestep too small"


def test_a_missing_figure_or_run_is_written_as_no_figure(tmp_path):
    row = wire.Row("range_high", "f_max_ghz", "ring", "GHz", 3.0, None, ("tt",), "limits")
    other = wire.Row("range_low", "f_min_ghz", "ring", "GHz", None, 1.5, ("tt",), "limits")
    point = wire.Point("ring", "tt", -40.0, ("true",), 1, 1.0)
    folder = tmp_path / "runs" / "x1" / point.name
    folder.mkdir(parents=True)
    (folder / "stdout").write_text("f_max_ghz = 3.5\n")
    (folder / "stderr").write_text("")
    (folder / "rc").write_text("0\n")
    (folder / "rusage").write_text("cpu_user_s = 60\ncpu_system_s = 6\nwall_s = 70\n")
    table, records = wire.collect(tmp_path, [point], [row, other])
    high, low = table
    assert high["values"] == {1: 3.5, 2: None}
    assert high["reasons"] == {1: None, 2: "not run"}
    assert high["margin"] is None and high["move"] is None
    assert low["values"][1] is None
    assert low["reasons"][1] == "not printed (ring bench)"
    assert records[point.name, 1]["cpu_s"] == pytest.approx(66)
    text = wire.markdown(table, records, [point], True)
    assert "| range_high | tt -40 °C | ≥ 3 GHz | 3.5 | no figure |" in text
    assert "| ring tt -40 °C | 1.1 | not run | 0 | not run |" in text


@pytest.mark.parametrize("value, expected", [(3.5, 0.5), (2.5, -0.5)])
def test_the_margin_of_a_min_row(value, expected):
    assert wire.margin(value, 3.0, None) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [(1.2, 0.3), (1.8, -0.3)])
def test_the_margin_of_a_max_row(value, expected):
    assert wire.margin(value, None, 1.5) == pytest.approx(expected)


def test_no_limit_or_no_value_gives_no_margin():
    assert wire.margin(18.2, None, None) is None
    assert wire.margin(None, 3.0, None) is None


@pytest.mark.parametrize("before, after, moved", [(3.5, 3.2, -0.3), (3.2, 3.5, 0.3), (None, 3.5, None)])
def test_the_move_is_the_doubled_figure_less_the_single(before, after, moved):
    assert wire.move(before, after) == (None if moved is None else pytest.approx(moved))


def test_a_move_toward_the_limit_shrinks_the_margin_of_either_kind_of_row():
    for low, high, before, after in ((3.0, None, 3.5, 3.2), (None, 600, 120, 420)):
        assert wire.margin(after, low, high) < wire.margin(before, low, high)


def test_a_point_that_fails_is_kept_with_its_rusage(tmp_path):
    passing = wire.Point("ring", "tt", -40.0, (sys.executable, "-c", "print('f_max_ghz = 3.5')"), 1, 1.0)
    failing = wire.Point("loop", "tt", 25.0, (sys.executable, "-c", "import sys; sys.exit('stopped')"), 2, 2.0)
    jobs = [(point, 1, tmp_path, tmp_path / point.name) for point in (passing, failing)]
    wire.run_points(jobs, 2)
    assert (tmp_path / passing.name / "rc").read_text() == "0\n"
    assert (tmp_path / passing.name / "stdout").read_text() == "f_max_ghz = 3.5\n"
    assert (tmp_path / failing.name / "rc").read_text() == "1\n"
    assert "stopped" in (tmp_path / failing.name / "stderr").read_text()
    record = wire.point_record(tmp_path / failing.name)
    assert record["rc"] == 1 and record["cpu_s"] is not None


def test_the_document_keeps_its_text_around_the_generated_part(tmp_path):
    document = tmp_path / "doc.md"
    document.write_text(f"before\n{wire.BEGIN}\nold\n{wire.END}\nafter\n")
    wire.write_document("| new |\n", document)
    assert document.read_text() == f"before\n{wire.BEGIN}\n| new |\n{wire.END}\nafter\n"
    document.write_text("no markers\n")
    with pytest.raises(ValueError, match="no generated part"):
        wire.write_document("| new |\n", document)


def test_the_limits_file_names_the_study_rows():
    rows = {row.name: row for row in wire.rows(wire.LIMITS.read_text())}
    assert rows["range_high"].low == 3.0 and rows["range_high"].high is None
    assert rows["jitter"].corners == ("ss",)
    assert rows["lock_typical"].corners == ("tt",)
    with pytest.raises(ValueError, match="no row range_low"):
        wire.rows('[[corner]]\nname = "tt"\n')


def entry_of(low, high, values, reasons):
    row = wire.Row("row", "figure", "loop", "ns", low, high, ("tt",), "limits")
    return {"row": row, "values": values, "reasons": reasons}


def test_a_row_fails_outside_its_limit_or_when_its_run_failed():
    outside = entry_of(None, 600, {1: 120.0, 2: 640.0}, {1: None, 2: None})
    assert (wire.fails(outside, 1), wire.fails(outside, 2)) == (False, True)
    failed = entry_of(None, 600, {1: 120.0, 2: None}, {1: None, 2: "run failed (exit 1)"})
    assert wire.fails(failed, 2)
    unprinted = entry_of(3.0, None, {1: None, 2: None}, {1: "not printed (loop bench)", 2: "not run"})
    assert not wire.fails(unprinted, 1) and not wire.fails(unprinted, 2)
    through = entry_of(None, None, {1: 13.9, 2: None}, {1: None, 2: "run failed (exit 1)"})
    assert not wire.fails(through, 2)
