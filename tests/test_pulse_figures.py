import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import pulse_figures
import pulses
import waveform

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "pulse_figures.py"


def figures(wave, ratio=10):
    found = {}
    for name, value in pulse_figures.figures(wave, ratio):
        found.setdefault(name, []).append(value)
    return found


def test_balanced_full_scale_pulse():
    found = figures(pulses.make())
    cath, anod = found["q_phase_nc"]
    assert cath == pytest.approx(150.0, abs=0.1)   # 100.5 us less half of the 1 us ramp
    assert anod == pytest.approx(150.0, abs=0.1)
    assert found["mismatch_pct"] == [pytest.approx(0, abs=0.1)]
    assert found["fs_error_pct"] == [pytest.approx(0, abs=0.01)] * 2
    assert found["overhead_ua"] == [pytest.approx(351, abs=0.5)]   # 200 uA + 150 uA DAC + 1 uA


def test_dis_before_wake_is_passed_over():
    """DIS is high from the reset release to WAKE, through the DISCHARGE after reset and the PREDISCHARGE."""
    wave = pulses.make(discharge_first=True)
    assert pulse_figures.edges(wave)["dis_rise"] == pytest.approx(pulses.DIS_RISE, abs=pulses.STEP)
    assert figures(wave) == figures(pulses.make())


def test_dac_at_half_doubles_the_error():
    found = figures(pulses.make(dac=75e-6))
    assert found["fs_error_pct"] == [pytest.approx(100, abs=0.01)] * 2


@pytest.mark.parametrize("cath, anod, sign", [(1.5e-3, 1.47e-3, 1), (1.47e-3, 1.5e-3, -1)])
def test_mismatch_sign_follows_the_larger_phase(cath, anod, sign):
    mismatch = figures(pulses.make(cath=cath, anod=anod))["mismatch_pct"][0]
    assert mismatch == pytest.approx(sign * 2.02, abs=0.1)


@pytest.mark.parametrize("cath_spike, anod_spike", [(0.15e-3, 0.0), (0.0, 0.3e-3)])
def test_overshoot_of_each_phase_in_order(cath_spike, anod_spike):
    found = figures(pulses.make(cath_spike=cath_spike, anod_spike=anod_spike))
    assert found["overshoot_pct"] == [pytest.approx(cath_spike / 1.5e-3 * 100, abs=0.01),
                                      pytest.approx(anod_spike / 1.5e-3 * 100, abs=0.01)]


def test_wakeup_runs_from_pd_falling():
    found = figures(pulses.make(settle_at=9.0e-6))
    assert found["wakeup_us"] == [pytest.approx(9.0 - 2.5, abs=0.06)]


@pytest.mark.parametrize("step", [0.01e-6, 0.37e-6])
@pytest.mark.parametrize("start, sign", [(0.0, 1), (1.1, -1)])
def test_wakeup_is_interpolated_on_the_band_edge(step, start, sign):
    """A linear approach to the final current, from below and from above, sampled coarse and fine."""
    time = np.arange(0, 20e-6, step)
    final = 1.5e-3
    ramp_start, ramp_time = 3e-6, 10e-6
    fraction = np.clip((time - ramp_start) / ramp_time, 0, 1)
    current = final * (start + (1 - start) * fraction)
    # the band edge 2% short of final is reached after 98% of the ramp from 0, 80% from 1.1
    expected = ramp_start + ramp_time * (0.98 if sign > 0 else 0.8) - 1e-6
    found = pulse_figures.settling(time, current, final, 1e-6, 19e-6)
    assert found == pytest.approx(expected, abs=1e-9)


def test_low_range_ratio_is_one():
    wave = pulses.make(cath=150e-6, anod=150e-6, dac=150e-6)
    assert figures(wave, ratio=1)["fs_error_pct"] == [pytest.approx(0, abs=0.01)] * 2
    # the high range's ratio on a low-range pulse must read far off
    assert figures(wave, ratio=10)["fs_error_pct"] == [pytest.approx(-90, abs=0.01)] * 2


def test_reversed_polarity_fails():
    wave = pulses.make()
    wave["ie"] = -wave["ie"]
    with pytest.raises(waveform.WaveformError, match="not in its direction"):
        pulse_figures.figures(wave, 10)


def test_swapped_phase_commands_fail():
    wave = pulses.make()
    wave["v(cath)"], wave["v(anod)"] = wave["v(anod)"], wave["v(cath)"]
    with pytest.raises(waveform.WaveformError):
        pulse_figures.figures(wave, 10)


def test_discharge_probe_reads_the_double_layer():
    found = figures(pulses.make(vdl_end=-3e-3))
    assert found["vdl_discharge_mv"] == [pytest.approx(-3.0, abs=1e-6)]


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), "--vdd", "3.3", *map(str, args)], capture_output=True, text=True)


def test_file_round_trip(tmp_path):
    path = pulses.write(tmp_path / "pulse.txt", pulses.make())
    done = run("--range", "hi", path)
    assert done.returncode == 0, done.stderr
    assert "mismatch_pct = " in done.stdout
    assert done.stdout.count("q_phase_nc = ") == 2


def test_missing_file_fails(tmp_path):
    done = run("--range", "hi", tmp_path / "absent.txt")
    assert done.returncode == 1
    assert "cannot read" in done.stderr


def test_garbled_value_fails(tmp_path):
    path = pulses.write(tmp_path / "pulse.txt", pulses.make())
    lines = path.read_text().split("\n")
    lines[50] = lines[50].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    assert run("--range", "hi", path).returncode == 1


def test_short_row_fails(tmp_path):
    path = pulses.write(tmp_path / "pulse.txt", pulses.make())
    lines = path.read_text().split("\n")
    lines[70] = " ".join(lines[70].split()[:-1])
    path.write_text("\n".join(lines))
    done = run("--range", "hi", path)
    assert done.returncode == 1
    assert "fields" in done.stderr


def test_missing_column_fails(tmp_path):
    wave = pulses.make()
    path = pulses.write(tmp_path / "pulse.txt", wave, [name for name in wave if name != "idac"])
    done = run("--range", "hi", path)
    assert done.returncode == 1
    assert "idac" in done.stderr


def test_run_cut_before_discharge_probe_fails():
    wave = {name: values[: int(235e-6 / pulses.STEP)] for name, values in pulses.make().items()}
    with pytest.raises(waveform.WaveformError, match="discharge probe"):
        pulse_figures.figures(wave, 10)


def test_peak_supply_current_at_discharge_is_its_own():
    wave = pulses.make()
    spike = (wave["time"] > pulses.DIS_RISE + 0.1e-6) & (wave["time"] < pulses.DIS_RISE + 0.3e-6)
    wave["idd"][spike] = 30e-3
    found = figures(wave)
    assert found["idd_peak_discharge_ma"] == [pytest.approx(30, abs=1e-6)]
    assert found["idd_peak_anod_off_ma"] == [pytest.approx(1.7, abs=1e-6)]


def test_highest_electrode_voltage_includes_the_turn_off():
    wave = pulses.make()
    kick = (wave["time"] > pulses.CATH_FALL + 0.6e-6) & (wave["time"] < pulses.CATH_FALL + 0.8e-6)
    wave["v(e2)"][kick] = 3.9
    found = figures(wave)
    assert found["v_high_cath_v"] == [pytest.approx(3.9, abs=1e-9)]
    assert found["v_high_anod_v"] == [pytest.approx(0.5, abs=1e-9)]


def rail_figures(wave, vdd=3.3):
    found = {}
    for name, value in pulse_figures.figures(wave, 10, vdd):
        found.setdefault(name, []).append(value)
    return found


def set_between(wave, name, start, stop, value):
    inside = (wave["time"] >= start) & (wave["time"] < stop)
    wave[name][inside] = value


@pytest.mark.parametrize("electrode", ["v(e1)", "v(e2)"])
def test_excursion_above_vdd_of_each_phase(electrode):
    wave = pulses.make()
    set_between(wave, electrode, pulses.CATH_FALL + 0.6e-6, pulses.CATH_FALL + 0.8e-6, 3.52)
    set_between(wave, electrode, pulses.ANOD_FALL + 0.6e-6, pulses.ANOD_FALL + 0.8e-6, 3.41)
    found = rail_figures(wave)
    assert found["e_above_vdd_mv"] == [pytest.approx(220, abs=1e-6), pytest.approx(110, abs=1e-6)]


@pytest.mark.parametrize("electrode", ["v(e1)", "v(e2)"])
@pytest.mark.parametrize("cath_dip, anod_dip", [(-0.02, -0.3), (-0.3, -0.02)])
def test_lowest_electrode_voltage_in_phase_order(electrode, cath_dip, anod_dip):
    wave = pulses.make()
    set_between(wave, electrode, pulses.CATH_RISE + 0.5e-6, pulses.CATH_RISE + 0.6e-6, cath_dip)
    set_between(wave, electrode, pulses.ANOD_RISE + 0.5e-6, pulses.ANOD_RISE + 0.6e-6, anod_dip)
    found = rail_figures(wave)
    assert found["e_lowest_mv"] == [pytest.approx(cath_dip * 1e3, abs=1e-6), pytest.approx(anod_dip * 1e3, abs=1e-6)]


def test_lowest_electrode_voltage_inside_the_rails():
    # E1 sits at 0.5 V and E2 at 0.1 V outside the cathodic phase in the synthetic pulse
    found = rail_figures(pulses.make())
    assert found["e_lowest_mv"] == [pytest.approx(100, abs=1e-6)] * 2


def test_electrodes_below_vdd_read_zero_above_it():
    found = rail_figures(pulses.make(), vdd=3.0)
    assert found["e_above_vdd_mv"] == [0.0, 0.0]
    # the same pulse on a supply below its highest electrode voltage
    assert rail_figures(pulses.make(), vdd=2.4)["e_above_vdd_mv"][0] == pytest.approx(200, abs=1e-6)


def test_rail_figures_need_the_supply():
    assert "e_above_vdd_mv" not in figures(pulses.make())


# A linear rise over 1 us to 1.5 mA reaches half of one unit (75 uA) after 50 ns, with 1.875 pC.
RAMP_LEAD_PC = 1.875


def delayed_phase(wave, rise, stop, sign, delay=1e-6):
    """The phase's rise moved later by delay, leaving its first microsecond empty."""
    time = wave["time"]
    inside = (time >= rise) & (time < stop + pulses.TURN_OFF)
    wave["ie"][inside] = sign * pulses.phase(time, rise + delay, stop, 1.5e-3)[inside]


@pytest.mark.parametrize("cath_pulse, anod_pulse", [(0.0, 60e-6), (60e-6, 0.0)])
def test_lead_charge_of_each_phase_in_order(cath_pulse, anod_pulse):
    wave = pulses.make()
    delayed_phase(wave, pulses.CATH_RISE, pulses.CATH_FALL, -1)
    delayed_phase(wave, pulses.ANOD_RISE, pulses.ANOD_FALL, 1)
    set_between(wave, "ie", pulses.CATH_RISE + 0.3e-6, pulses.CATH_RISE + 0.5e-6, -cath_pulse)
    set_between(wave, "ie", pulses.ANOD_RISE + 0.3e-6, pulses.ANOD_RISE + 0.5e-6, anod_pulse)
    found = figures(wave)
    # 60 uA for 0.2 us is 12 pC
    assert found["q_lead_pc"] == [pytest.approx(RAMP_LEAD_PC + cath_pulse * 0.2e-6 * 1e12, rel=0.02),
                                  pytest.approx(RAMP_LEAD_PC + anod_pulse * 0.2e-6 * 1e12, rel=0.02)]


def test_lead_charge_counts_a_reverse_spike():
    wave = pulses.make()
    delayed_phase(wave, pulses.CATH_RISE, pulses.CATH_FALL, -1)
    set_between(wave, "ie", pulses.CATH_RISE + 0.3e-6, pulses.CATH_RISE + 0.4e-6, 50e-6)
    assert figures(wave)["q_lead_pc"][0] == pytest.approx(RAMP_LEAD_PC + 5.0, rel=0.02)


def test_lead_charge_follows_the_range():
    # half of one unit is 750 uA at ratio 1, reached after 0.5 us of the 1 us rise
    assert figures(pulses.make(), ratio=1)["q_lead_pc"] == [pytest.approx(187.5, rel=0.01)] * 2


def test_lead_charge_without_a_current_fails():
    wave = pulses.make()
    set_between(wave, "ie", pulses.CATH_RISE, pulses.ANOD_RISE, 0.0)
    with pytest.raises(waveform.WaveformError):
        pulse_figures.figures(wave, 10)


def test_file_round_trip_with_supply(tmp_path):
    path = pulses.write(tmp_path / "pulse.txt", pulses.make())
    done = run("--range", "hi", path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.count("e_above_vdd_mv = 0") == 2
    assert done.stdout.count("e_lowest_mv = ") == 2


def test_supply_from_the_environment(tmp_path):
    path = pulses.write(tmp_path / "pulse.txt", pulses.make())
    done = subprocess.run([sys.executable, str(SCRIPT), "--range", "hi", str(path)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_VDD": "2.4"})
    assert done.returncode == 0, done.stderr
    assert "e_above_vdd_mv = 200" in done.stdout


@pytest.mark.parametrize("supply", [None, "", "3,3", "33"])
def test_missing_or_garbled_supply_fails(tmp_path, supply):
    path = pulses.write(tmp_path / "pulse.txt", pulses.make())
    env = {name: value for name, value in os.environ.items() if name != "SIGNOFF_VDD"}
    if supply is not None:
        env["SIGNOFF_VDD"] = supply
    done = subprocess.run([sys.executable, str(SCRIPT), "--range", "hi", str(path)], capture_output=True, text=True, env=env)
    assert done.returncode == 1
    assert "supply" in done.stderr
