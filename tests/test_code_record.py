import subprocess
import sys
from pathlib import Path

import pytest

import code_record
from code_record import RecordError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "code_record.py"
LOG = "Transient iterations     = 31000\nTransient timepoints     = 10000\n"


def printed(q_cath=14.9, q_anod=14.7, over_cath=2.0, over_anod=3.5, wakeup=6.1, fs_cath=0.4, lead=(4.0, 6.0),
            lowest=(-14.0, 2.0), above=(2.0, 17.0)):
    """What pulse_figures.py prints for one pulse, with every figure of one phase before the other's."""
    return "\n".join([
        f"q_phase_nc = {q_cath}", f"q_phase_nc = {q_anod}", "mismatch_pct = 1.35",
        f"fs_error_pct = {fs_cath}", "fs_error_pct = 0.6",
        f"overshoot_pct = {over_cath}", f"overshoot_pct = {over_anod}",
        f"wakeup_us = {wakeup}", "overhead_ua = 180", "final_cath_ua = 14.95", "final_anod_ua = 14.9",
        "idac_ua = 14.9", "idd_peak_cath_off_ma = 0.1",
        f"q_lead_pc = {lead[0]}", f"q_lead_pc = {lead[1]}", f"e_lowest_mv = {lowest[0]}", f"e_lowest_mv = {lowest[1]}",
        f"e_above_vdd_mv = {above[0]}", f"e_above_vdd_mv = {above[1]}",
    ]) + "\n"


def sweep(base, runs):
    """A run folder of make codes with post.log and run.log for each (bench, corner, code)."""
    for (bench, corner, code), text in runs.items():
        folder = base / "spec" / bench / f"{corner}_code_{code:.1f}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
        (folder / "run.log").write_text(LOG)
    return base


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


# FIGURES OF ONE PULSE

def test_each_phase_keeps_its_own_figures():
    found = code_record.figures(printed(q_cath=14.9, q_anod=7.2, over_cath=2.0, over_anod=9.0))
    assert found["q_cath_nc"] == 14.9
    assert found["q_anod_nc"] == 7.2
    assert found["overshoot_cath_pct"] == 2.0
    assert found["overshoot_anod_pct"] == 9.0
    assert found["fs_error_cath_pct"] == 0.4
    assert found["mismatch_pct"] == 1.35
    assert found["wakeup_us"] == 6.1


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("q_phase_nc = 14.7\n", ""), "q_phase_nc printed 1 times"),
    (lambda text: text + "wakeup_us = 7\n", "wakeup_us printed 2 times"),
    (lambda text: text.replace("wakeup_us = 6.1", "wakeup_us = nan"), "not finite"),
    (lambda text: text.replace("wakeup_us = 6.1", "wakeup_us = soon"), "soon"),
    (lambda text: "", "printed 0 times"),
])
def test_garbled_figures_fail(garble, message):
    with pytest.raises(RecordError, match=message):
        code_record.figures(garble(printed()))


def test_iterations_are_read_once():
    assert code_record.iterations(LOG) == 31000
    with pytest.raises(RecordError):
        code_record.iterations("no rusage here\n")


@pytest.mark.parametrize("lead, lowest, above", [((4.0, 6.0), (-14.0, 2.0), (2.0, 17.0)),
                                                  ((6.0, 4.0), (2.0, -14.0), (17.0, 2.0))])
def test_worst_phase_of_the_electrode_figures_in_either_order(lead, lowest, above):
    found = code_record.figures(printed(lead=lead, lowest=lowest, above=above))
    assert found["lead_pc"] == 6.0
    assert found["e_lowest_mv"] == -14.0
    assert found["e_above_vdd_mv"] == 17.0


def test_missing_electrode_figure_fails():
    text = printed().replace("e_above_vdd_mv = 17.0\n", "")
    with pytest.raises(RecordError, match="e_above_vdd_mv printed 1 times"):
        code_record.figures(text)


# RECORD

def test_record_lists_every_run_in_order(tmp_path):
    base = sweep(tmp_path / "run", {
        ("pulse_code_lo", "tt", 1): printed(over_cath=2.5, wakeup=9.5),
        ("pulse_code_lo", "tt", 10): printed(over_cath=0.5, wakeup=6.0),
    })
    done = run(base, "--benches", "pulse_code_lo", "--corners", "tt", "--codes", "10,1")
    assert done.returncode == 0, done.stderr
    rows = [line.split() for line in done.stdout.splitlines() if line.startswith("     low")]
    assert [row[2] for row in rows] == ["10", "1"]
    assert rows[1][code_record.COLUMNS.index(("overshoot_cath_pct", "{:.3f}"))] == "2.500"
    assert rows[1][code_record.COLUMNS.index(("wakeup_us", "{:.3f}"))] == "9.500"
    assert rows[0][-1] == "31000"
    assert "written by make codes" in done.stdout.splitlines()[0]


def test_missing_run_is_recorded_and_fails(tmp_path):
    base = sweep(tmp_path / "run", {("pulse_code_lo", "tt", 1): printed()})
    done = run(base, "--benches", "pulse_code_lo", "pulse_code_hi", "--corners", "tt", "--codes", "1")
    assert done.returncode == 1
    assert "high range, tt, code 1: cannot read" in done.stdout
    assert "1 of 2 runs gave no figures" in done.stderr


def test_unknown_bench_fails(tmp_path):
    done = run(tmp_path, "--benches", "pulse_hi")
    assert done.returncode == 2
    assert "unknown bench" in done.stderr
