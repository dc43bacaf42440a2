"""Report parsing of the flow bench."""
import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CORNERS = ("slow", "fast")
WORST = {"slow": {"setup": -0.125, "hold": 0.5975}, "fast": {"setup": 1.7219, "hold": 0.1458}}


def report():
    return (CASES / "flow_slack.rpt").read_text()


def sections(text):
    """The report's corner sections, each as its list of lines."""
    found = []
    for line in text.splitlines():
        if line.startswith("corner "):
            found.append([])
        found[-1].append(line)
    return found


def join(blocks):
    return "".join(line + "\n" for block in blocks for line in block)


def test_known_slacks_read_back_exactly():
    assert flow.parse_slack(report(), CORNERS) == WORST


def test_corners_in_either_order():
    slow, fast = sections(report())
    assert flow.parse_slack(join([fast, slow]), CORNERS) == WORST
    assert flow.parse_slack(join([fast, slow]), ("fast", "slow")) == WORST


def test_worst_path_picked_in_either_order():
    slow, fast = sections(report())
    flipped = [slow[0], *reversed(slow[1:-1]), slow[-1]]
    assert flow.parse_slack(join([flipped, fast]), CORNERS)["slow"]["setup"] == -0.125
    flipped = [fast[0], *reversed(fast[1:-1]), fast[-1]]
    assert flow.parse_slack(join([slow, flipped]), CORNERS)["fast"] == WORST["fast"]


def test_hold_and_setup_kept_apart():
    text = report().replace("hold 0.1458", "hold 9.1458").replace("setup 1.7219", "setup -3.0000")
    worst = flow.parse_slack(text, CORNERS)["fast"]
    assert worst == {"setup": -3.0, "hold": 0.2265}


@pytest.mark.parametrize("text, message", [
    ("", "no corner slow"),
    (join(sections(report())[:1]), "no corner fast"),
    (report().replace("hold 0.5975", "setup 0.5975").replace("hold 0.8205", "setup 0.8205"),
     "no hold slack at corner slow"),
    (report().replace("setup 1.2311", "setup 1,2311"), "is not a number"),
    (report().replace("setup 2.0574", "setup nan"), "not a finite number"),
    (report().replace("end fast\n", ""), "has no end"),
    (report().replace("hold 0.1458 ref_clk", "hold 0.1458"), "unexpected line"),
    (report() + "Error: read_spef failed\n", "unexpected line"),
    (report() + join(sections(report())[:1]), "reported twice"),
])
def test_missing_or_garbled_report_fails(text, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.parse_slack(text, CORNERS)


def test_missing_report_file_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_text(tmp_path / "slack_slow.rpt")


def test_last_router_iteration_counts():
    assert flow.parse_violations((CASES / "flow_route.log").read_text()) == 16


def test_route_log_without_count_fails():
    text = "\n".join(line for line in (CASES / "flow_route.log").read_text().splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError, match="no count of violations"):
        flow.parse_violations(text)


def test_design_summary_read_back():
    design = flow.parse_design((CASES / "flow_report.log").read_text())
    assert design == dict(cells=6525 - 3736 - 592, all_cells=6525, area_um2=24348.0, utilisation_pct=55.0)


def test_final_log_without_cell_count_fails():
    text = (CASES / "flow_report.log").read_text().replace("  Total", "  Sum")
    with pytest.raises(flow.FlowError, match="no design area or cell count"):
        flow.parse_design(text)


def test_setup_without_flow_home_stops(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(flow.bench.SetupError, match="FLOW_HOME is not set"):
        flow.check_setup()


def test_setup_without_kit_stops(monkeypatch, tmp_path):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(flow.bench.SetupError, match="holds no sky130A"):
        flow.check_setup()
