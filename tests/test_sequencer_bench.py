import os
import subprocess
import sys
from pathlib import Path

import pytest

import sequencer_bench
from sequencer_bench import BenchError

CASES = Path(__file__).parent / "cases" / "sequencer"
SCRIPT = Path(__file__).parent.parent / "scripts" / "sequencer_bench.py"


def case(name):
    return (CASES / name).read_text()


def test_passing_run():
    text = case("cosim_pass.log")
    assert sequencer_bench.errors(text) == 0
    assert sequencer_bench.failures(text) == []
    assert sequencer_bench.ngspice_cost(text) == (39584, 88212)
    assert sequencer_bench.ngspice_trouble(text) == []


def test_failing_run_counts_checker_and_charge():
    text = case("cosim_fault.log")
    assert sequencer_bench.errors(text) == 3
    assert len(sequencer_bench.failures(text)) == 3
    assert sequencer_bench.failures(text)[2].startswith("failed: the model sees 2 cathodic")


@pytest.mark.parametrize("line", ["seq_check: 13 pulses", "charge: 26 phases"])
def test_missing_summary_fails(line):
    text = "\n".join(row for row in case("cosim_pass.log").splitlines() if not row.startswith(line))
    with pytest.raises(BenchError):
        sequencer_bench.errors(text)


@pytest.mark.parametrize("old, new", [
    ("77469 comparisons, 0 failed", "77469 comparisons, O failed"),
    ("77469 comparisons, 0 failed", "77469 comparisons, -1 failed"),
    ("charge: 26 phases, 0 failed", "charge: 26 phases, 0.5 failed"),
    ("charge: 26 phases, 0 failed", "charge: 26 phases"),
])
def test_garbled_summary_fails(old, new):
    text = case("cosim_pass.log").replace(old, new)
    with pytest.raises(BenchError):
        sequencer_bench.errors(text)


def test_repeated_summary_fails():
    text = case("cosim_pass.log") + "seq_check: 13 pulses, 77469 comparisons, 0 failed\n"
    with pytest.raises(BenchError):
        sequencer_bench.errors(text)


def test_failure_lines_must_tally_with_counts():
    lines = case("cosim_fault.log").splitlines()
    text = "\n".join(line for line in lines if not line.startswith("failed: pulse 1, SETTLE"))
    with pytest.raises(BenchError):
        sequencer_bench.errors(text)


def test_run_without_pulses_fails():
    text = "seq_check: 0 pulses, 0 comparisons, 0 failed\ncharge: 0 phases, 0 failed\n"
    with pytest.raises(BenchError):
        sequencer_bench.errors(text)


def test_missing_rusage_fails():
    text = "\n".join(row for row in case("cosim_pass.log").splitlines() if "timepoints" not in row)
    with pytest.raises(BenchError):
        sequencer_bench.ngspice_cost(text)


def test_reset_known_answers():
    assert sequencer_bench.reset_figure(case("reset_pass.log")) == 0
    assert sequencer_bench.reset_figure(case("reset_unknown.log")) == 2
    assert len(sequencer_bench.failures(case("reset_unknown.log"))) == 2


@pytest.mark.parametrize("text", [
    "reset test: 49 samples\n",
    "unknown_outputs = x\n",
    "unknown_outputs = 1.5\n",
    "unknown_outputs = 0\nunknown_outputs = 0\n",
    "",
])
def test_reset_missing_or_garbled_fails(text):
    with pytest.raises(BenchError):
        sequencer_bench.reset_figure(text)


def test_ngspice_trouble_found():
    text = ("Error: measure  t_on  when(WHEN) : out of interval\n"
            " meas tran t_on when v(cath)=0.6 rise=3 failed!\n"
            "doAnalyses: TRAN:  Timestep too small; time = 0.000214, timestep = 1.25e-20: trouble with node \"e1\"\n"
            "failed: pulse 2, cathodic charge -7.6E-10 C, -4.0E-10 C expected within 2.8E-11 C\n")
    assert len(sequencer_bench.ngspice_trouble(text)) == 3


def test_missing_model_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=tmp_path, capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path / "run")})
    assert result.returncode != 0
    assert "make model" in result.stderr
    assert "errors =" not in result.stdout
