import shutil
from pathlib import Path

import pytest

import flow_figures

CASES = Path(__file__).resolve().parent / "cases" / "flow"


@pytest.fixture
def cases(tmp_path):
    for case in CASES.iterdir():
        shutil.copy(case, tmp_path)
    return tmp_path


def timing_log(folder, name, setup, hold):
    text = (CASES / "timing_slow.log").read_text()
    text = text.replace("worst slack max 793.2517", f"worst slack max {setup}")
    text = text.replace("worst slack min 0.3997", f"worst slack min {hold}")
    path = folder / name
    path.write_text(text)
    return path


def run(folder, timing=None):
    timing = timing or {"slow": folder / "timing_slow.log", "fast": folder / "timing_fast.log"}
    return dict(flow_figures.figures(folder / "drc.rpt", folder / "checks.log", timing))


def test_figures_of_the_logs(cases):
    found = run(cases)
    assert found["violations"] == 6   # 3 DRC markers, 2 antenna nets, 1 unrouted net
    assert found["setup_slack_ns"] == pytest.approx(793.2517, abs=1e-4)   # slow corner
    assert found["hold_slack_ns"] == pytest.approx(0.1454, abs=1e-4)      # fast corner


def test_clean_layout_counts_zero(cases):
    (cases / "drc.rpt").write_text("")
    text = (cases / "checks.log").read_text()
    text = text.replace("Found 2 net", "Found 0 net").replace("unrouted nets 1", "unrouted nets 0")
    (cases / "checks.log").write_text(text)
    assert run(cases)["violations"] == 0


@pytest.mark.parametrize("first, second", [((12.5, -0.02), (8.25, 0.31)), ((8.25, 0.31), (12.5, -0.02))])
def test_worst_of_either_corner(cases, first, second):
    timing = {"a": timing_log(cases, "a.log", *first), "b": timing_log(cases, "b.log", *second)}
    found = run(cases, timing)
    assert found["setup_slack_ns"] == 8.25
    assert found["hold_slack_ns"] == -0.02


@pytest.mark.parametrize("case, old, new", [
    ("drc.rpt", "violation type: Metal Spacing", "violation: Metal Spacing"),
    ("drc.rpt", "\tbbox = (49.5400, 133.8800) - (49.6800, 134.0800) on Layer Metal3\n", ""),
    ("checks.log", "[INFO ANT-0002] Found 2 net violations.\n", ""),
    ("checks.log", "unrouted nets 1", "unrouted nets one"),
    ("checks.log", "unrouted nets 1", "unrouted nets 1\nunrouted nets 0"),
    ("timing_fast.log", "worst slack min 0.1454\n", ""),
    ("timing_fast.log", "worst slack min 0.1454", "worst slack min INF"),
    ("timing_fast.log", "worst slack max 797.1893", "worst slack max 1e+30"),
    ("timing_fast.log", " time 1ns", " time 1ps"),
    ("timing_fast.log", " time 1ns\n", " time 1ns\nWarning: There are 17 unconstrained endpoints.\n"),
])
def test_garbled_input_fails(cases, case, old, new):
    path = cases / case
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(flow_figures.FlowError):
        run(cases)


def test_missing_log_fails(cases, capsys):
    (cases / "timing_fast.log").unlink()
    code = flow_figures.main(["--drc", str(cases / "drc.rpt"), "--checks", str(cases / "checks.log"),
                              f"slow={cases / 'timing_slow.log'}", f"fast={cases / 'timing_fast.log'}"])
    assert code == 1
    assert capsys.readouterr().out == ""


def test_main_prints_three_figures(cases, capsys):
    code = flow_figures.main(["--drc", str(cases / "drc.rpt"), "--checks", str(cases / "checks.log"),
                              f"slow={cases / 'timing_slow.log'}", f"fast={cases / 'timing_fast.log'}"])
    assert code == 0
    assert capsys.readouterr().out.splitlines() == [
        "violations = 6", "setup_slack_ns = 793.2517", "hold_slack_ns = 0.1454"]
