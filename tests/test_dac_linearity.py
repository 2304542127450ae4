import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import dac_linearity
from dac_linearity import TableError

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "dac_linearity.py"
CASES = ROOT / "tests" / "cases" / "dac"
BOWED = CASES / "bowed.txt"
LOG = CASES / "run.log"

# bowed.txt: high range 150 uA a code with INL +0.3 LSB at code 3 and -0.5 LSB at code 7, low
# range 15 uA a code with half that bow. run.log: 22 operating points that converged.
BOW = [0, 0.1, 0.2, 0.3, 0.1, 0, -0.2, -0.5, -0.3, -0.1, 0]


def lines():
    return BOWED.read_text().splitlines()


def table_from(text_lines, tmp_path, log=None):
    path = tmp_path / "dac_codes.txt"
    path.write_text("\n".join(text_lines) + "\n")
    (tmp_path / "run.log").write_text(LOG.read_text() if log is None else log)
    return path


def figures(path):
    return dict(dac_linearity.figures(dac_linearity.read(path)))


def row(current):
    return {"ie_a": current, "idac_a": 0.0}


def run(path, *args):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *args], capture_output=True, text=True)


# KNOWN ANSWERS

def test_bowed_table_known_answer():
    found = figures(BOWED)
    assert found["ifs_hi_ma"] == pytest.approx(1.5, abs=1e-9)
    assert found["ifs_lo_ua"] == pytest.approx(150, abs=1e-6)
    assert found["lsb_hi_ua"] == pytest.approx(150, abs=1e-6)
    assert found["lsb_lo_ua"] == pytest.approx(15, abs=1e-6)
    assert found["inl_hi_lsb"] == pytest.approx(0.5, abs=1e-6)
    assert found["dnl_hi_lsb"] == pytest.approx(0.3, abs=1e-6)   # code 6 to 7
    assert found["inl_lo_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert found["dnl_lo_lsb"] == pytest.approx(0.15, abs=1e-6)
    assert found["range_ratio_error_pct"] == pytest.approx(0, abs=1e-6)
    assert found["idac_fs_ua"] == pytest.approx(150, abs=1e-6)


def test_linearity_per_code():
    lsb, inl, dnl = dac_linearity.linearity([code + bow for code, bow in enumerate(BOW)])
    assert lsb == pytest.approx(1)
    assert list(inl) == pytest.approx(BOW, abs=1e-12)
    assert dnl[6] == pytest.approx(-0.3, abs=1e-12)
    assert dnl[7] == pytest.approx(0.2, abs=1e-12)


def test_end_point_fit_ignores_offset_and_gain():
    currents = [2e-6 + 2 * 150e-6 * (code + bow) for code, bow in enumerate(BOW)]
    lsb, inl, _ = dac_linearity.linearity(currents)
    assert lsb == pytest.approx(300e-6)
    assert max(abs(inl)) == pytest.approx(0.5, abs=1e-9)


def test_range_ratio_error_of_a_low_high_range():
    table = {"hi": {code: row(0.5 * 150e-6 * code) for code in range(11)},
             "lo": {code: row(15e-6 * code) for code in range(11)}}
    assert dict(dac_linearity.figures(table))["range_ratio_error_pct"] == pytest.approx(-50, abs=1e-9)


# WORST OF EITHER SIGN AND ORDER

@pytest.mark.parametrize("sign", [1, -1])
def test_worst_is_the_largest_magnitude_of_either_sign(sign):
    found = dict(dac_linearity.figures({
        "hi": {code: row(150e-6 * (code + sign * BOW[code])) for code in range(11)},
        "lo": {code: row(15e-6 * code) for code in range(11)},
    }))
    assert found["inl_hi_lsb"] == pytest.approx(0.5, abs=1e-9)
    assert found["dnl_hi_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert found["inl_lo_lsb"] == pytest.approx(0, abs=1e-9)


def test_rows_in_any_order(tmp_path):
    header, *body = lines()
    found = figures(table_from([header, *reversed(body)], tmp_path))
    assert found == pytest.approx(figures(BOWED))


def test_ranges_are_not_swapped(tmp_path):
    header, *body = lines()
    swapped = [" ".join(["lo" if fields[0] == "hi" else "hi", *fields[1:]]) for fields in map(str.split, body)]
    found = figures(table_from([header, *swapped], tmp_path))
    assert found["ifs_hi_ma"] == pytest.approx(0.15, abs=1e-9)
    assert found["inl_hi_lsb"] == pytest.approx(0.25, abs=1e-6)
    assert found["inl_lo_lsb"] == pytest.approx(0.5, abs=1e-6)


# FILES

def test_file_round_trip_writes_the_code_table(tmp_path):
    done = run(table_from(lines(), tmp_path))
    assert done.returncode == 0, done.stderr
    assert "inl_hi_lsb = 0.5\n" in done.stdout
    assert "dnl_lo_lsb = 0.15\n" in done.stdout
    written = (tmp_path / "dac_transfer.txt").read_text().splitlines()
    assert written[0] == "range code ie_ua idac_ua inl_lsb dnl_lsb"
    assert len(written) == 23
    assert written[8].split() == ["hi", "7", "975.0000", "105.0000", "-0.5000", "-0.3000"]


def test_missing_table_fails(tmp_path):
    shutil.copy(LOG, tmp_path / "run.log")
    done = run(tmp_path / "absent.txt")
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_missing_log_fails(tmp_path):
    path = table_from(lines(), tmp_path)
    (tmp_path / "run.log").unlink()
    done = run(path)
    assert done.returncode == 1
    assert "run.log" in done.stderr


def test_garbled_number_fails(tmp_path):
    text = lines()
    text[5] = text[5].replace("e", "x", 1)
    done = run(table_from(text, tmp_path))
    assert done.returncode == 1
    assert "line 6" in done.stderr


@pytest.mark.parametrize("change, message", [
    (lambda text: text[1:], "first line"),
    (lambda text: text[:7] + text[8:], "lacks code 6"),
    (lambda text: text + [text[3]], "appears twice"),
    (lambda text: text[:4] + [text[4].rsplit(" ", 1)[0]] + text[5:], "fields"),
    (lambda text: text[:4] + [text[4].replace("hi", "mid")] + text[5:], "unknown range"),
    (lambda text: text[:4] + [text[4].replace("hi 3", "hi 3.5")] + text[5:], "code 3.5"),
    (lambda text: text[:4] + [text[4].replace("hi 3 0.000495", "hi 3 nan")] + text[5:], "not finite"),
])
def test_malformed_table_fails(tmp_path, change, message):
    with pytest.raises(TableError, match=message):
        dac_linearity.read(table_from(change(lines()), tmp_path))


def test_reversed_current_fails(tmp_path):
    text = [lines()[0]]
    for fields in map(str.split, lines()[1:]):
        fields[2] = f"{-float(fields[2]):.9g}"
        text.append(" ".join(fields))
    done = run(table_from(text, tmp_path))
    assert done.returncode == 1
    assert "not above code 0" in done.stderr


# CONVERGENCE

def test_converged_log_passes():
    dac_linearity.converged(LOG)


@pytest.mark.parametrize("change, message", [
    (lambda log: log.replace("Note: Dynamic gmin stepping completed\n",
                             "Warning: Dynamic gmin stepping failed\nNote: Transient op started\n"
                             "Note: Transient op finished successfully\n", 1), "Transient op started"),
    (lambda log: log.replace("No. of Data Rows : 1\n", "op simulation(s) aborted\n", 1), "aborted"),
    (lambda log: log.replace("No. of Data Rows : 1\n", "", 1), "21 operating points"),
    (lambda log: log.split("Total elapsed")[0], "iteration count"),
])
def test_unconverged_log_fails(tmp_path, change, message):
    done = run(table_from(lines(), tmp_path, change(LOG.read_text())))
    assert done.returncode == 1
    assert message in done.stderr


# MISMATCH SAMPLES

def sample(scale):
    """A table whose INL in both ranges is scale times the bow."""
    return {"hi": {code: row(150e-6 * (code + scale * BOW[code])) for code in range(11)},
            "lo": {code: row(15e-6 * (code + scale * BOW[code])) for code in range(11)}}


def test_spread_known_answer():
    found = dac_linearity.spread({"a": sample(1), "b": sample(-1)})["hi"]
    assert found["inl"].shape == (2, 11)
    assert found["dnl"].shape == (2, 10)
    # Two samples of +x and -x have a mean of zero and a standard deviation of x times sqrt 2.
    assert found["inl_3sigma"] == pytest.approx(3 * math.sqrt(2) * 0.5, abs=1e-9)
    assert found["dnl_3sigma"] == pytest.approx(3 * math.sqrt(2) * 0.3, abs=1e-9)
    assert found["inl_worst"] == pytest.approx(0.5, abs=1e-9)


def test_spread_of_equal_samples_is_their_mean():
    found = dac_linearity.spread({name: sample(0.5) for name in "abc"})["lo"]
    assert found["inl_3sigma"] == pytest.approx(0.25, abs=1e-9)
    assert found["dnl_3sigma"] == pytest.approx(0.15, abs=1e-9)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_spread_names_the_worst_sample_in_either_order(order):
    tables = {"a": sample(1), "b": sample(-0.6)}
    found = dac_linearity.spread({name: tables[name] for name in order})
    for name in dac_linearity.RANGES:
        assert found[name]["inl_worst_sample"] == "a"
        assert found[name]["dnl_worst_sample"] == "a"
    assert found["hi"]["inl_worst"] == pytest.approx(0.5, abs=1e-9)
    assert found["lo"]["dnl_worst"] == pytest.approx(0.3, abs=1e-9)


def test_spread_of_one_sample_fails():
    with pytest.raises(TableError, match="at least two"):
        dac_linearity.spread({"a": sample(1)})
