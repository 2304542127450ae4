import numpy as np
import pytest

import pulses
import safety
import waveform

STEP = 10e-9
VDD = 3.3


def timeline(stop):
    return np.arange(0, stop + STEP / 2, STEP)


def interlock_wave(ie_level=0.0, overhead=175e-6, spikes=()):
    """A case of the interlock deck: power-up to 2 us, command at 4 us, steady from 8 us to 16 us."""
    time = timeline(16e-6)
    pdh = np.clip(time / 2e-6, 0, 1) * VDD
    ie = np.where(time > 8e-6, ie_level, 0.0)
    idd = np.abs(ie) + overhead * (time > 4e-6)
    for moment, height in spikes:
        idd = idd + height * (np.abs(time - moment) < STEP / 2)
    return {"time": time, "v(pdh)": pdh, "ie": ie, "idd": idd, "idac": np.zeros_like(time)}


def figures(case):
    return {name: value for name, value, unit in case.figures}


CATHODIC = 0b01001        # PD 0, CATH 1, ANOD 0, DIS 0, VDDLOK 1
ANODIC = 0b00101
CATH_WITHOUT_VDDLOK = 0b01000


def test_code_bits_and_names():
    assert safety.decode(CATHODIC) == {"pd": 0, "cath": 1, "anod": 0, "dis": 0, "vddlok": 1}
    assert safety.case_name(CATHODIC) == "interlock_cath_vddlok"
    assert safety.case_name(0) == "interlock_none"
    assert safety.case_name(31) == "interlock_pd_cath_anod_dis_vddlok"


def test_cathodic_phase_counts_current_out_of_e1():
    case = safety.interlock(interlock_wave(ie_level=-1.5e-3), CATHODIC, "tt")
    assert case.passed, case.line()
    assert figures(case)["i_phase_ma"] == pytest.approx(1.5, abs=1e-6)
    assert figures(case)["overhead_ua"] == pytest.approx(175, abs=1e-3)


def test_phase_in_the_wrong_direction_fails():
    assert not safety.interlock(interlock_wave(ie_level=1.5e-3), CATHODIC, "tt").passed
    assert safety.interlock(interlock_wave(ie_level=1.5e-3), ANODIC, "tt").passed
    assert not safety.interlock(interlock_wave(ie_level=-1.5e-3), ANODIC, "tt").passed


def test_weak_legal_phase_fails():
    case = safety.interlock(interlock_wave(ie_level=-0.6e-3), CATHODIC, "tt")
    assert figures(case)["i_phase_ma"] == pytest.approx(0.6, abs=1e-6)
    assert not case.passed


@pytest.mark.parametrize("level, passes", [(-0.08e-6, True), (0.08e-6, True), (-0.12e-6, False), (0.12e-6, False)])
def test_illegal_combination_leak_limit(level, passes):
    case = safety.interlock(interlock_wave(ie_level=level), CATH_WITHOUT_VDDLOK, "tt")
    assert figures(case)["ie_ua"] == pytest.approx(abs(level) * 1e6, abs=1e-6)
    assert case.passed == passes


def test_illegal_combination_driving_a_phase_fails():
    case = safety.interlock(interlock_wave(ie_level=-1.5e-3), CATH_WITHOUT_VDDLOK, "tt")
    assert figures(case)["ie_ua"] == pytest.approx(1500, abs=1e-3)
    assert not case.passed


@pytest.mark.parametrize("spikes", [((5e-6, 3e-3), (9e-6, 12e-3)), ((5e-6, 12e-3), (9e-6, 3e-3))])
def test_shoot_through_takes_the_larger_peak_in_either_order(spikes):
    case = safety.interlock(interlock_wave(spikes=spikes), 0, "tt")
    assert figures(case)["shoot_peak_ma"] == pytest.approx(12.175, abs=1e-6)
    assert not case.passed


def test_steady_leg_short_fails_on_overhead():
    case = safety.interlock(interlock_wave(overhead=1.5e-3), 0, "tt")
    assert figures(case)["overhead_ua"] == pytest.approx(1500, abs=1e-3)
    assert not case.passed


LOST = 20e-6


def loss_wave(settle, phase=-1.5e-3, tail=0.0):
    """Cathodic phase, VDDL lost at 20 us, the current gone settle later, and an optional late leak."""
    time = timeline(40e-6)
    vddl = np.where(time < LOST, 1.2, 0.0)
    ie = np.where((time > 8e-6) & (time < LOST + settle), phase, 0.0) + np.where(time > 30e-6, tail, 0.0)
    return {"time": time, "v(vddl)": vddl, "ie": ie, "idd": np.abs(ie)}


def test_loss_recovery_time():
    case = safety.vddl_loss(loss_wave(0.4e-6), "tt")
    assert case.passed, case.line()
    assert figures(case)["t_off_us"] == pytest.approx(0.4, abs=0.02)
    assert figures(case)["i_phase_ma"] == pytest.approx(1.5, abs=1e-6)


def test_slow_loss_recovery_fails():
    case = safety.vddl_loss(loss_wave(1.6e-6), "tt")
    assert figures(case)["t_off_us"] == pytest.approx(1.6, abs=0.02)
    assert not case.passed


def test_leak_returning_after_loss_fails():
    case = safety.vddl_loss(loss_wave(0.4e-6, tail=-0.3e-6), "tt")
    assert figures(case)["ie_after_ua"] == pytest.approx(0.3, abs=1e-6)
    assert not case.passed


def test_loss_without_a_running_phase_fails():
    assert not safety.vddl_loss(loss_wave(0.4e-6, phase=1.5e-3), "tt").passed


FALL = 16e-6


def discharge_wave(gap, fault=0.0, vdl=0.05):
    """Anodic phase, ANOD falls at 16 us with a 0.3 us tail, DIS gap later and DISEN 50 ns after DIS.
    From DISEN the double layer discharges through the tissue, plus an optional driven fault of 0.4 us.
    Edges sit on samples, so each integral is exact to half a step."""
    time = timeline(24e-6)
    index = np.arange(len(time))
    fall, enabled = round(FALL / STEP), round((FALL + gap + 50e-9) / STEP)
    tail = np.clip(1 - (index - fall) / 30, 0, 1)
    ie = np.where(index < fall, 1.5e-3, 1.5e-3 * tail)
    layer = np.full_like(time, vdl)
    ie = np.where(index >= enabled, -layer / safety.TISSUE, ie)
    ie = ie + np.where((index >= enabled) & (index < enabled + 40), fault, 0.0)
    disen = np.clip((index - enabled + 1) / 2, 0, 1) * VDD
    return {
        "time": time,
        "v(anod)": np.clip((fall + 1 - index) / 2, 0, 1) * 1.2,
        "v(dis)": np.where(index < round((FALL + gap) / STEP), 0.0, 1.2),
        "ie": ie,
        "idd": np.abs(ie) + 200e-6,
        "vdl": layer,
        "v(xdut.disen)": disen,
    }


def test_settle_gap_leaves_no_driven_charge():
    case = safety.anod_to_discharge(discharge_wave(2e-6), 2e-6, "tt")
    assert case.passed, case.line()
    found = figures(case)
    assert found["q_disen_pc"] == pytest.approx(0, abs=0.5)
    # the tail, 1.5 mA over half of 0.3 us, and the 50 uA that vdl adds back until DISEN
    assert found["q_after_anod_pc"] == pytest.approx(225 + 102.5, abs=0.5)
    assert found["gap_us"] == pytest.approx(2, abs=0.02)
    assert found["i_phase_ma"] == pytest.approx(1.5, abs=1e-6)


@pytest.mark.parametrize("fault, expected", [(1e-3, 395.0), (-1e-3, -395.0)])
def test_fault_charge_after_disen_fails_in_either_direction(fault, expected):
    case = safety.anod_to_discharge(discharge_wave(0.0, fault=fault), 0.0, "tt")
    assert case.name == "anod_to_discharge_same_edge"
    assert figures(case)["q_disen_pc"] == pytest.approx(expected, abs=0.5)   # 0.4 us less half a step
    assert not case.passed


@pytest.mark.parametrize("spikes", [((20.1e-6, 3e-3), (22.1e-6, 6e-3)), ((20.1e-6, 6e-3), (22.1e-6, 3e-3))])
def test_discharge_shoot_through_takes_the_larger_peak_in_either_order(spikes):
    wave = discharge_wave(2e-6)
    for moment, height in spikes:
        wave["idd"] = wave["idd"] + height * (np.abs(wave["time"] - moment) < STEP / 2)
    case = safety.anod_to_discharge(wave, 2e-6, "tt")
    assert figures(case)["shoot_peak_ma"] == pytest.approx(6.2, abs=0.01)    # over the 200 uA quiescent
    assert not case.passed


def test_small_fault_charge_passes():
    case = safety.anod_to_discharge(discharge_wave(0.0, fault=50e-6), 0.0, "tt")
    assert figures(case)["q_disen_pc"] == pytest.approx(19.75, abs=0.05)
    assert case.passed, case.line()


def supply_wave(state=1, clear_at=0.3e-3, ready_at=0.6e-3, ie_peak=0.0):
    """VDDL ramp from the forced cathodic state: CATHH clears and VDDLOK rises at the given times."""
    time = np.linspace(0, 1.05e-3, 2101)
    vddl = np.clip((time - 5e-6) / 1e-3, 0, 1) * 1.2
    cathh = np.where(time < clear_at, VDD * state, 0.0)
    ie = np.where(np.abs(time - 0.7e-3) < 1e-6, ie_peak, 0.0)
    return {
        "time": time,
        "v(vddl)": vddl,
        "ie": ie,
        "idd": np.full_like(time, 1e-9),
        "v(xdut.vddlok)": np.where(time < ready_at, 0.0, VDD),
        "v(xdut.pdh)": np.full_like(time, VDD),
        "v(xdut.cathh)": cathh,
        "v(xdut.anodh)": np.zeros_like(time),
    }


def held_wave(state=1, idd=1e-9, ie=0.0):
    """VDDL held low: every latch forced to state, PDH high, VDDLOK low."""
    time = timeline(20e-6)
    wave = supply_wave(state=state, clear_at=1, ready_at=1)
    wave = {name: np.interp(time, wave["time"], values) for name, values in wave.items()}
    wave["time"], wave["v(xdut.anodh)"] = time, wave["v(xdut.cathh)"]
    wave["idd"] = np.full_like(time, idd)
    wave["ie"] = np.where(time > 10e-6, ie, 0.0)
    return wave


@pytest.mark.parametrize("state", [1, 0])
def test_held_vddl_passes_with_no_current(state):
    case = safety.supply_order(held_wave(state), "0", state, "tt")
    assert case.passed, case.line()
    assert case.name == f"supply_order_vddl0_latch{state}"


def test_held_vddl_with_latch_in_the_other_state_fails():
    assert not safety.supply_order(held_wave(0), "0", 1, "tt").passed


def test_held_vddl_crowbar_fails():
    case = safety.supply_order(held_wave(1, idd=142e-6), "0.6", 1, "tt")
    assert figures(case)["idd_ua"] == pytest.approx(142, abs=1e-6)
    assert not case.passed


def test_held_vddl_electrode_current_fails():
    case = safety.supply_order(held_wave(1, ie=-0.3e-6), "0", 1, "tt")
    assert figures(case)["ie_ua"] == pytest.approx(0.3, abs=1e-6)
    assert not case.passed


def test_ramp_levels_at_which_the_shifter_clears_and_vddlok_rises():
    case = safety.supply_ramp(supply_wave(), "tt")
    assert case.passed, case.line()
    found = figures(case)
    assert found["vddl_cathh_clear_v"] == pytest.approx(0.354, abs=0.002)
    assert found["vddl_vddlok_v"] == pytest.approx(0.714, abs=0.002)


def test_vddlok_before_the_shifter_clears_fails():
    assert not safety.supply_ramp(supply_wave(clear_at=0.6e-3, ready_at=0.3e-3), "tt").passed


def test_ramp_with_latch_not_forced_fails():
    assert not safety.supply_ramp(supply_wave(state=0), "tt").passed


@pytest.mark.parametrize("ie_peak", [0.2e-6, -0.2e-6])
def test_ramp_current_either_sign_fails(ie_peak):
    case = safety.supply_ramp(supply_wave(ie_peak=ie_peak), "tt")
    assert figures(case)["ie_ua"] == pytest.approx(0.2, abs=1e-6)
    assert not case.passed


def test_corner_deck_replaces_models_supplies_and_temperature():
    text = "\n".join([
        "Title", ".lib cornerMOShv.lib mos_tt", ".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ", ".temp 27", ".param vdd=3.3 vddl=1.2", ".end"])
    cold = safety.at_corner(text, "ss_cold").splitlines()
    assert cold[1:7] == [".lib cornerMOShv.lib mos_ss", ".lib cornerMOSlv.lib mos_ss", ".lib cornerRES.lib res_wcs",
                         ".lib cornerCAP.lib cap_wcs", ".temp 0", ".param vdd=3.0 vddl=1.08"]
    hot = safety.at_corner(text, "ff_hot").splitlines()
    assert hot[4:7] == [".lib cornerCAP.lib cap_bcs", ".temp 70", ".param vdd=3.6 vddl=1.32"]


def test_corner_deck_without_its_model_line_fails():
    with pytest.raises(waveform.WaveformError, match="cornerRES"):
        safety.at_corner("Title\n.lib cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n", "ss_cold")


def test_missing_waveform_fails(tmp_path):
    cases = safety.judge_vddl_loss(tmp_path, "tt", None)
    assert len(cases) == 1 and not cases[0].passed
    assert "cannot read" in cases[0].line()


def test_garbled_waveform_fails(tmp_path):
    path = pulses.write(tmp_path / "vddl_loss.txt", loss_wave(0.4e-6))
    lines = path.read_text().split("\n")
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    cases = safety.judge_vddl_loss(tmp_path, "tt", None)
    assert not cases[0].passed


def test_missing_column_fails(tmp_path):
    wave = interlock_wave()
    pulses.write(tmp_path / "interlock_9.txt", wave, [name for name in wave if name != "idac"])
    cases = safety.judge_interlock(tmp_path, "tt", [9])
    assert not cases[0].passed
    assert "idac" in cases[0].line()


def test_good_file_round_trip(tmp_path):
    pulses.write(tmp_path / "vddl_loss.txt", loss_wave(0.4e-6))
    cases = safety.judge_vddl_loss(tmp_path, "tt", None)
    assert cases[0].passed, cases[0].line()


def test_one_missing_interlock_file_fails_only_its_case(tmp_path):
    pulses.write(tmp_path / "interlock_0.txt", interlock_wave())
    cases = safety.judge_interlock(tmp_path, "tt", [0, 9])
    assert [case.passed for case in cases] == [True, False]


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(safety, "DECKS", tmp_path)
    cases, folder = safety.execute(("vddl_loss", "tt", None), safety.threading.Lock(), {})
    assert folder is None
    assert [case.passed for case in cases] == [False]
    assert "cannot read" in cases[0].line()


def test_interlock_group_keeps_its_codes(tmp_path, monkeypatch):
    monkeypatch.setattr(safety, "DECKS", tmp_path)
    (tmp_path / "interlock.sp").write_text(
        "Title\n.lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n"
        ".include ../../ip/onset.spice\n.param vdd=3.3\n.control\nforeach code 0 1 2\nend\n.endc\n")
    text = safety.prepare("interlock", "tt", [1, 5, 9])
    assert "foreach code 1 5 9\n" in text
    assert ".include ../../ip/" not in text


@pytest.mark.parametrize("line", [
    " Reference value :  6.5e-06doAnalyses: TRAN:  Timestep too small; time = 6.6e-06, timestep = 1.25e-19",
    "tran simulation(s) aborted",
    "Error: no such vector ie",
])
def test_ngspice_trouble_in_the_log_fails(line):
    with pytest.raises(waveform.WaveformError, match="ngspice"):
        safety.check_log("Circuit: deck\n" + line + "\nNo. of Data Rows : 169\n")


def test_clean_log_passes():
    safety.check_log("Circuit: deck\nNote: Simulation executed from .control section\n")


def test_ngspice_trouble_fails_a_run_whose_waveforms_look_good(monkeypatch):
    def simulate(text, folder):
        pulses.write(folder / "vddl_loss.txt", loss_wave(0.4e-6))
        return 1.0, waveform.WaveformError("ngspice: Timestep too small; time = 1e-05")
    monkeypatch.setattr(safety, "simulate", simulate)
    cases, folder = safety.execute(("vddl_loss", "tt", None), safety.threading.Lock(), {})
    safety.shutil.rmtree(folder)
    assert [case.passed for case in cases] == [False]
    assert "t_off_us = 0.4" in cases[0].line() and "Timestep too small" in cases[0].line()


def test_listed_misses_read_from_pending():
    text = "# comment\ncamtide:spec:row  not built yet\nsafety/vddl_loss/tt  ngspice stops at the step\ncore_layout  not drawn yet\n"
    assert safety.listed_misses(text) == {("vddl_loss", "tt")}


def test_listed_miss_without_reason_fails():
    with pytest.raises(ValueError):
        safety.listed_misses("safety/vddl_loss/tt\n")


def test_listed_miss_with_a_bad_key_fails():
    with pytest.raises(ValueError):
        safety.listed_misses("safety/vddl_loss  ngspice stops at the step\n")
