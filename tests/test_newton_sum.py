import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import newton_sum
from newton_sum import CountError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "newton_sum.py"
CASE = ROOT / "tests" / "cases" / "newton" / "signoff"

# 7 MOS at 1539 iterations, its fault copy at 2052, 2 MOS over two reset analyses of 300 and
# 100, and the model with 2 MOS at 5000.
PULSE = 1539 * 7 / 513
FAULT = 2052 * 7 / 513
LOOP = 400 * 2 / 513


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(CASE, folder)
    return folder


def run(*folders):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, folders)], capture_output=True, text=True)


def test_known_totals():
    total, rows = newton_sum.tally([str(CASE)])
    assert total["circuit"][:2] == [3, 1539 + 2052 + 400]
    assert total["circuit"][2] == pytest.approx(PULSE + FAULT + LOOP)
    assert total["model"][:2] == [1, 5000]
    kinds = {row[0]: (row[1], row[2]) for row in rows}
    assert kinds["spec/pulse/tt/run.log"] == ("circuit", 7)
    assert kinds["spec/model/tt/train.log"] == ("model", 2)


def test_weight_doubles_with_mos(case):
    deck = case / "spec/pulse/tt/run.sp"
    deck.write_text(deck.read_text().replace("* xghost", "xghost"))
    total = newton_sum.tally([str(case)])[0]
    assert total["circuit"][2] == pytest.approx(PULSE * 12 / 7 + FAULT + LOOP)


def test_reset_analyses_add_up_in_either_order(case):
    log = case / "spec/loop/tt/run.log"
    log.write_text("Circuit: * loop\nTotal iterations = 100\nTotal iterations = 300\n")
    assert newton_sum.iterations(str(log), str(case / "spec/loop/tt/run.sp")) == 400


def test_growing_statistics_take_the_last(case):
    deck = case / "spec/loop/tt/run.sp"
    deck.write_text(deck.read_text().replace("  reset\n", ""))
    log = case / "spec/loop/tt/run.log"
    log.write_text("Circuit: * loop\nTotal iterations = 100\nTotal iterations = 300\n")
    assert newton_sum.iterations(str(log), str(deck)) == 300


def test_two_folders_add(case):
    total = newton_sum.tally([str(CASE), str(case)])[0]
    assert total["circuit"][:2] == [6, 2 * 3991]


def test_prints_totals():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    assert "transistor runs: 3, Newton iterations 3,991, weighted by MOS count over 513: 51" in result.stdout
    assert "model and RTL runs, counted apart: 1, Newton iterations 5,000" in result.stdout


def test_missing_count_fails(case):
    (case / "spec/pulse/tt/run.log").write_text("Circuit: * run at tt\nTransient iterations = 1530\n")
    result = run(case)
    assert result.returncode != 0
    assert "no Newton iteration count" in result.stderr


def test_garbled_count_fails(case):
    (case / "spec/loop/tt/run.log").write_text("Circuit: * loop\nTotal iterations = many\n")
    with pytest.raises(CountError):
        newton_sum.tally([str(case)])


def test_missing_deck_fails(case):
    (case / "spec/pulse/tt/run.sp").unlink()
    with pytest.raises(CountError, match="without its deck"):
        newton_sum.tally([str(case)])


def test_missing_include_fails(case):
    (case / "spec/pulse/tt/cells.spice").unlink()
    with pytest.raises(CountError, match="missing"):
        newton_sum.tally([str(case)])


def test_missing_folder_fails(tmp_path):
    result = run(tmp_path / "nothing")
    assert result.returncode != 0
    assert "no sign-off output" in result.stderr


def test_folder_without_runs_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(CountError, match="no ngspice run"):
        newton_sum.tally([str(tmp_path)])
