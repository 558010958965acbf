import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402
from reports import ReportError  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def corner_reports():
    return {corner: case(f"corner_{corner}.rpt") for corner in ("slow", "fast", "typical")}


# corner sessions

def test_slacks_of_each_corner():
    assert reports.corner_slacks(case("corner_slow.rpt"), "slow") == {"setup": -34.1533, "hold": 0.394}
    assert reports.corner_slacks(case("corner_fast.rpt"), "fast") == {"setup": 2.9223, "hold": 0.1677}


@pytest.mark.parametrize("name, corner", [("corner_slow.rpt", "fast"), ("corner_fast.rpt", "slow")])
def test_report_of_the_other_corner_fails(name, corner):
    with pytest.raises(ReportError, match="not of corner"):
        reports.corner_slacks(case(name), corner)


def test_session_with_the_wrong_library_fails():
    text = case("corner_slow.rpt").replace("sky130_fd_sc_hd__ss_100C_1v60", "sky130_fd_sc_hd__tt_025C_1v80")
    with pytest.raises(ReportError, match="loaded"):
        reports.corner_slacks(text, "slow")


def test_session_with_both_libraries_fails():
    text = case("corner_slow.rpt").replace(
        "library sky130_fd_sc_hd__ss_100C_1v60\n",
        "library sky130_fd_sc_hd__ss_100C_1v60\nlibrary sky130_fd_sc_hd__ff_n40C_1v95\n")
    with pytest.raises(ReportError, match="alone"):
        reports.corner_slacks(text, "slow")


def test_setup_and_hold_are_not_swapped():
    slacks = reports.corner_slacks(case("corner_slow.rpt"), "slow")
    assert slacks["setup"] < 0 < slacks["hold"]


@pytest.mark.parametrize("line, replacement", [
    ("worst slack max -34.1533\n", ""),
    ("worst slack min 0.3940\n", ""),
    ("worst slack max -34.1533", "worst slack max -34.1x533"),
    ("worst slack max -34.1533", "worst slack max INF"),
    ("worst slack min 0.3940", "worst slack min nan"),
    ("worst slack min 0.3940\n", "worst slack min 0.3940\nworst slack min 0.5000\n"),
    ("Found 0 partially unannotated drivers.\n", ""),
    ("Found 0 partially unannotated drivers.", "Found 12 partially unannotated drivers."),
    ("corner slow\n", ""),
])
def test_missing_or_garbled_slack_report_fails(line, replacement):
    text = case("corner_slow.rpt")
    assert line in text
    with pytest.raises(ReportError):
        reports.corner_slacks(text.replace(line, replacement), "slow")


def test_empty_report_fails():
    with pytest.raises(ReportError):
        reports.corner_slacks("", "slow")


# typical session

def test_typical_figures():
    values = reports.typical_figures(case("corner_typical.rpt"))
    assert values["cell_area_um2"] == 66992
    assert values["area_um2"] == pytest.approx(358.49 * 358.49)
    assert values["cells"] == 7674
    assert values["power_mw"] == pytest.approx(3.143328, abs=1e-6)
    assert values["antenna_violations"] == 0


def test_antenna_nets_and_pins_add():
    text = case("corner_typical.rpt").replace("Found 0 net violations.", "Found 2 net violations.")
    text = text.replace("Found 0 pin violations.", "Found 3 pin violations.")
    assert reports.typical_figures(text)["antenna_violations"] == 5


@pytest.mark.parametrize("line, replacement", [
    ("[INFO ANT-0002] Found 0 net violations.\n", ""),
    ("[INFO ANT-0001] Found 0 pin violations.\n", ""),
    ("Design area 66992 um^2", "Design area 66g92 um^2"),
    ("die area 0.0 0.0 358.49 358.49", "die area 0.0 0.0 0.0 358.49"),
    ("cells 7674\n", ""),
    ("3.143328e-03 100.0%", "3.143328e-02 100.0%"),
    ("Total                2.068332e-03", "Total                2.0683x2e-03"),
    ("corner typical", "corner slow"),
    ("sky130_fd_sc_hd__tt_025C_1v80", "sky130_fd_sc_hd__ss_100C_1v60"),
])
def test_missing_or_garbled_typical_report_fails(line, replacement):
    text = case("corner_typical.rpt")
    assert line in text
    with pytest.raises(ReportError):
        reports.typical_figures(text.replace(line, replacement))


# detailed route

def test_clean_route():
    assert reports.route_violations(case("route_clean.rpt"), case("route_clean.json")) == 0


def test_route_with_violations():
    assert reports.route_violations(case("route_two.rpt"), case("route_two.json")) == 2


@pytest.mark.parametrize("report, metrics", [
    ("route_clean.rpt", "route_two.json"),
    ("route_two.rpt", "route_clean.json"),
])
def test_report_and_metrics_that_disagree_fail(report, metrics):
    with pytest.raises(ReportError, match="lists"):
        reports.route_violations(case(report), case(metrics))


@pytest.mark.parametrize("metrics", [None, "", "{\"detailedroute__route__drc_errors\": ", "{}",
                                     "{\"detailedroute__route__drc_errors\": -1}",
                                     "{\"detailedroute__route__drc_errors\": \"0\"}"])
def test_missing_or_garbled_route_metrics_fail(metrics):
    with pytest.raises(ReportError):
        reports.route_violations(case("route_clean.rpt"), metrics)


def test_missing_route_report_fails():
    with pytest.raises(ReportError):
        reports.route_violations(None, case("route_clean.json"))


# whole bench

def test_figures_in_order():
    values = reports.figures(corner_reports(), case("route_clean.rpt"), case("route_clean.json"))
    assert list(values)[:6] == ["setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns",
                                "hold_slack_fast_ns", "route_violations", "cell_area_um2"]
    assert values["setup_slack_slow_ns"] == -34.1533
    assert values["hold_slack_fast_ns"] == 0.1677
    assert all(math.isfinite(value) for value in values.values())


def test_every_locked_flow_row_is_printed():
    limits = tomllib.loads((ROOT / "signoff" / "dufsarclock.limits.toml").read_text())
    wanted = {row["figure"].split(".", 1)[1] for row in limits["spec"] if row["figure"].startswith("flow.")}
    values = reports.figures(corner_reports(), case("route_clean.rpt"), case("route_clean.json"))
    assert len(wanted) == 6
    assert wanted <= set(values)


@pytest.mark.parametrize("corner", ["slow", "fast", "typical"])
def test_missing_corner_fails(corner):
    texts = corner_reports()
    del texts[corner]
    with pytest.raises(ReportError, match=corner):
        reports.figures(texts, case("route_clean.rpt"), case("route_clean.json"))


def test_corner_reports_swapped_fail():
    texts = corner_reports()
    texts["slow"], texts["fast"] = texts["fast"], texts["slow"]
    with pytest.raises(ReportError):
        reports.figures(texts, case("route_clean.rpt"), case("route_clean.json"))


def test_bench_without_the_flow_fails(tmp_path):
    environment = {"PATH": "/usr/bin:/bin", "PDK_ROOT": "/nokit", "FLOW_HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"), "--out", str(tmp_path / "run")],
                            capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert " = " not in result.stdout
