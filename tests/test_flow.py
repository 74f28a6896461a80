import pytest

from benches.flow import FlowError, printed, route_violations, section, total_power, worst_slack
from coctile.corners import ROOT

CASES = ROOT / "tests" / "cases"


def read(name):
    return (CASES / name).read_text()


def test_worst_slack_of_each_section():
    text = read("flow_timing.txt")
    assert worst_slack(section(text, "setup"), "setup") == 379.84
    # a violated hold reads negative
    assert worst_slack(section(text, "hold"), "hold") == -13.55


def test_worst_slack_in_either_order_of_the_groups():
    for name in ("flow_timing.txt", "flow_timing_swapped.txt"):
        text = read(name)
        assert worst_slack(section(text, "setup"), "setup") == 379.84
        assert worst_slack(section(text, "hold"), "hold") == -13.55


def test_missing_section_fails():
    text = read("flow_timing_no_hold.txt")
    assert worst_slack(section(text, "setup"), "setup") == 379.84
    with pytest.raises(FlowError, match="no hold section"):
        section(text, "hold")


def test_garbled_row_fails():
    text = read("flow_timing_garbled.txt")
    with pytest.raises(FlowError, match="unparsed line"):
        worst_slack(section(text, "hold"), "hold")


def test_section_without_paths_fails():
    with pytest.raises(FlowError, match="unparsed line"):
        worst_slack(section(read("flow_timing_no_paths.txt"), "hold"), "hold")
    with pytest.raises(FlowError, match="no endpoint"):
        worst_slack("\nmin_delay/hold group ref_clock\n\n", "hold")


def test_route_violations_are_the_last_count():
    assert route_violations(read("flow_route.log")) == 0
    assert route_violations(read("flow_route_violations.log")) == 3


def test_unfinished_route_fails():
    with pytest.raises(FlowError, match="no final violation count"):
        route_violations(read("flow_route_unfinished.log"))
    with pytest.raises(FlowError):
        route_violations("")


def test_flow_variables_are_read():
    text = "SLOW_LIB_FILES: /kit/a_SS.lib /kit/b_SS.lib\nRCX_RULES: /kit/rules\nFAST_LIB_FILES: \n"
    assert printed("SLOW_LIB_FILES", text) == ["/kit/a_SS.lib", "/kit/b_SS.lib"]
    assert printed("RCX_RULES", text) == ["/kit/rules"]
    with pytest.raises(FlowError):
        printed("FAST_LIB_FILES", text)
    with pytest.raises(FlowError):
        printed("TYP_LIB_FILES", text)


def test_standby_power_is_the_total_line():
    text = (CASES / "flow_power.txt").read_text()
    assert total_power(section(text, "power")) == pytest.approx(113.176e-6, rel=1e-6)
    # a total twice its parts does not add up
    doubled = text.replace("0.000113176 100.0%", "0.000226352 100.0%")
    with pytest.raises(FlowError):
        total_power(section(doubled, "power"))


@pytest.mark.parametrize("change", [
    lambda text: text.replace("Total               ", "Sum                 "),
    lambda text: text.replace("0.000074600 0.000038300 0.000000276", "0.0000746OO 0.000038300 0.000000276"),
    lambda text: text.replace("end power", ""),
])
def test_garbled_power_fails(change):
    text = change((CASES / "flow_power.txt").read_text())
    with pytest.raises(FlowError):
        total_power(section(text, "power"))
