import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import pulse_runs
import pulses
from waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent
SCRIPTS = ROOT / "scripts"
BOWED = ROOT / "tests" / "cases" / "dac" / "bowed.txt"
LOG = ROOT / "tests" / "cases" / "dac" / "run.log"


def run(script, *args):
    return subprocess.run([sys.executable, str(SCRIPTS / script), *map(str, args)], capture_output=True, text=True)


# ONSETS

def test_onset_known_answer():
    found = pulse_runs.onsets(pulses.make(cath_spike=0.15e-3, anod_spike=0.3e-3), 1e-6, 6e-6)
    cath, anod = found["cath"], found["anod"]
    assert cath["final"] == pytest.approx(1.5e-3, rel=1e-6)
    assert cath["overshoot"] == pytest.approx(0.10, abs=1e-6)
    assert anod["overshoot"] == pytest.approx(0.20, abs=1e-6)
    assert cath["time"][0] == pytest.approx(-1e-6)
    assert cath["time"][-1] == pytest.approx(6e-6)

    # The synthetic phases ramp linearly over 1 us from their command, whose step is found
    # half a sample (25 ns) early.
    assert np.interp(0.525e-6, cath["time"], cath["current"]) == pytest.approx(0.75e-3, rel=1e-3)
    assert np.interp(0.525e-6, anod["time"], anod["current"]) == pytest.approx(0.75e-3, rel=1e-3)
    assert np.interp(-0.5e-6, anod["time"], anod["current"]) == pytest.approx(0, abs=1e-12)


def test_onset_phases_keep_their_own_final():
    found = pulse_runs.onsets(pulses.make(cath=1.5e-3, anod=0.75e-3), 1e-6, 6e-6)
    assert found["cath"]["final"] == pytest.approx(1.5e-3, rel=1e-6)
    assert found["anod"]["final"] == pytest.approx(0.75e-3, rel=1e-6)


def test_onset_reversed_current_fails():
    wave = pulses.make()
    wave["ie"] = -wave["ie"]
    with pytest.raises(WaveformError, match="not in its direction"):
        pulse_runs.onsets(wave, 1e-6, 6e-6)


def test_onset_longer_than_the_phase_fails():
    with pytest.raises(WaveformError, match="inside the plotted onset"):
        pulse_runs.onsets(pulses.make(), 1e-6, 120e-6)


# FULL SCALE

@pytest.mark.parametrize("ratio, dac, expected", [(10, 150e-6, 1.5e-3), (10, 75e-6, 0.75e-3), (1, 150e-6, 150e-6)])
def test_finals_scale_the_dac_by_the_ratio(ratio, dac, expected):
    found = pulse_runs.finals(pulses.make(cath=1.5e-3, anod=1.47e-3, dac=dac), ratio)
    assert found["cath"] == pytest.approx(1.5e-3, rel=1e-6)
    assert found["anod"] == pytest.approx(1.47e-3, rel=1e-6)
    assert found["dac"] == pytest.approx(expected, rel=1e-6)


def test_spread_against_tt():
    found = pulse_runs.spread({"ss_cold": 0.8, "tt": 1.0, "ff_hot": 1.25})
    assert found == pytest.approx({"ss_cold": -20.0, "tt": 0.0, "ff_hot": 25.0})
    assert pulse_runs.span(found) == (pytest.approx(-20.0), pytest.approx(25.0))
    assert pulse_runs.span({"ff_hot": 25.0, "ss_cold": -20.0}) == (pytest.approx(-20.0), pytest.approx(25.0))


def test_spread_without_tt_fails():
    with pytest.raises(WaveformError, match="tt"):
        pulse_runs.spread({"ss_cold": 0.8, "ff_hot": 1.25})


# WHOLE RUNS

def make_run(base):
    folders = [("pulse_hi", corner) for corner in pulse_runs.CORNERS]
    folders += [("pulse_lo", corner) for corner in pulse_runs.CORNERS]
    folders += [("pulse_hi", f"{corner}_{pulse_runs.LOW_SUPPLY}") for corner in pulse_runs.CORNERS
                if corner not in pulse_runs.SLOW_CORNERS]
    scale = {"tt": 1.0, "ss_cold": 0.8, "ss_hot": 0.9, "ff_cold": 1.1, "ff_hot": 1.25}
    for bench, folder in folders:
        corner = folder.split(f"_{pulse_runs.LOW_SUPPLY}")[0]
        amps = scale[corner] * (1.5e-3 if bench == "pulse_hi" else 150e-6)
        dac = scale[corner] * 150e-6
        path = base / "spec" / bench / folder
        path.mkdir(parents=True)
        pulses.write(path / "pulse.txt", pulses.make(cath=amps, anod=amps, dac=dac, cath_spike=0.01 * amps))
    return base


@pytest.fixture(scope="module")
def whole_run(tmp_path_factory):
    return make_run(tmp_path_factory.mktemp("run"))


def test_onset_plot_of_a_whole_run(whole_run, tmp_path):
    done = run("plot_onsets.py", whole_run, tmp_path / "onsets.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "onsets.png").stat().st_size > 10000
    found = {line.split(" = ")[0]: float(line.split(" = ")[1].split()[0]) for line in done.stdout.splitlines()}
    assert len(found) == 20
    assert found["overshoot hi ff_hot cath"] == pytest.approx(1.0, abs=1e-3)
    assert found["overshoot lo ss_cold anod"] == pytest.approx(0.0, abs=1e-3)


def test_fullscale_plot_of_a_whole_run(whole_run, tmp_path):
    done = run("plot_fullscale.py", whole_run, tmp_path / "fullscale.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "fullscale.png").stat().st_size > 10000
    assert "hi ss_cold: cath 1200.00 uA, anod 1200.00 uA, dac 1200.00 uA, -20.00% against tt" in done.stdout
    assert "lo ff_hot: cath 187.50 uA, anod 187.50 uA, dac 187.50 uA, +25.00% against tt" in done.stdout
    assert "hi tt_vdd_3.0: cath 1500.00 uA" in done.stdout


@pytest.mark.parametrize("script, skip", [
    ("plot_onsets.py", ("pulse_lo", "ss_hot")),
    ("plot_fullscale.py", ("pulse_hi", "ff_cold_vdd_3.0")),
])
def test_missing_corner_fails(whole_run, tmp_path, script, skip):
    base = shutil.copytree(whole_run, tmp_path / "run")
    (base / "spec" / skip[0] / skip[1] / "pulse.txt").unlink()
    done = run(script, base, tmp_path / "plot.png")
    assert done.returncode == 1
    assert f"{skip[0]}/{skip[1]}/pulse.txt" in done.stderr
    assert not (tmp_path / "plot.png").exists()


def test_garbled_waveform_fails(whole_run, tmp_path):
    base = shutil.copytree(whole_run, tmp_path / "run")
    path = base / "spec" / "pulse_hi" / "tt" / "pulse.txt"
    lines = path.read_text().split("\n")
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    for script in ("plot_onsets.py", "plot_fullscale.py"):
        done = run(script, base, tmp_path / "plot.png")
        assert done.returncode == 1
        assert "pulse_hi/tt/pulse.txt: could not convert" in done.stderr


# DAC PLOT

def dac_run(base, corners):
    for corner in corners:
        folder = base / "spec" / "dac_transfer" / corner
        folder.mkdir(parents=True)
        shutil.copy(BOWED, folder / "dac_codes.txt")
        shutil.copy(LOG, folder / "run.log")
    return base


def test_dac_plot_of_three_corners(tmp_path):
    done = run("plot_dac.py", dac_run(tmp_path / "run", ["tt", "ss_cold", "ff_hot"]), tmp_path / "dac.png")
    assert done.returncode == 0, done.stderr
    assert "hi tt: full scale 1500.00 uA, INL 0.5000 LSB, DNL 0.3000 LSB" in done.stdout
    assert "lo ff_hot: full scale 150.00 uA, INL 0.2500 LSB, DNL 0.1500 LSB" in done.stdout


def test_dac_plot_missing_corner_fails(tmp_path):
    done = run("plot_dac.py", dac_run(tmp_path / "run", ["tt", "ff_hot"]), tmp_path / "dac.png")
    assert done.returncode == 1
    assert "ss_cold" in done.stderr


def test_dac_plot_unconverged_corner_fails(tmp_path):
    base = dac_run(tmp_path / "run", ["tt", "ss_cold", "ff_hot"])
    log = base / "spec" / "dac_transfer" / "ff_hot" / "run.log"
    log.write_text(log.read_text().replace("Note: Dynamic gmin stepping completed", "Note: Transient op started", 1))
    done = run("plot_dac.py", base, tmp_path / "dac.png")
    assert done.returncode == 1
    assert "ff_hot" in done.stderr


def test_dac_plot_with_mismatch_samples(tmp_path):
    base = dac_run(tmp_path / "run", ["tt", "ss_cold", "ff_hot"])
    samples = dac_run(tmp_path / "samples", [f"tt_sample_{number}" for number in (1, 2, 3)])
    # Sample 2 carries half the bow, so the mean INL at code 7 is -5/12 LSB.
    table = samples / "spec" / "dac_transfer" / "tt_sample_2" / "dac_codes.txt"
    lines = table.read_text().splitlines()
    ideal = {"hi": 150e-6, "lo": 15e-6}
    halved = [lines[0]]
    for fields in map(str.split, lines[1:]):
        code = int(fields[1])
        bow = float(fields[2]) / ideal[fields[0]] - code
        halved.append(" ".join([fields[0], fields[1], f"{ideal[fields[0]] * (code + bow / 2):.9g}", fields[3]]))
    table.write_text("\n".join(halved) + "\n")
    done = run("plot_dac.py", base, tmp_path / "dac.png", "--samples", samples, "--count", 3)
    assert done.returncode == 0, done.stderr
    assert "hi tt samples: INL worst 0.5000 LSB (sample 1)" in done.stdout
    assert "lo tt samples: DNL worst 0.1500 LSB (sample 1)" in done.stdout
    sigma = np.std([-0.5, -0.25, -0.5], ddof=1)
    assert f"hi tt samples: INL worst 0.5000 LSB (sample 1), mean and 3 sigma {5 / 12 + 3 * sigma:.4f} LSB" in done.stdout


def test_dac_plot_missing_sample_fails(tmp_path):
    base = dac_run(tmp_path / "run", ["tt", "ss_cold", "ff_hot"])
    samples = dac_run(tmp_path / "samples", ["tt_sample_1", "tt_sample_3"])
    done = run("plot_dac.py", base, tmp_path / "dac.png", "--samples", samples, "--count", 3)
    assert done.returncode == 1
    assert "tt_sample_2" in done.stderr
