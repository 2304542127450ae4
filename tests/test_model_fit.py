import math

import numpy as np
import pytest

import model_bench
import model_fit
import pulses
import waveform
from waveform import WaveformError

# EDGES OF THE SYNTHETIC ONSET RUN
PD_FALL, CATH_RISE, CATH_FALL = 5e-6, 8e-6, 28e-6
ANOD_RISE, ANOD_FALL, DIS_RISE, END = 32e-6, 42e-6, 44e-6, 52e-6
FREQUENCY = np.geomspace(0.1e6, 5e6, 24)[14]   # a point of the fit's own grid
ZETA = 0.8
GAIN_LOG = """
i_hi_cath           =  -1.490000e-03 from=  9.000000e-06 to=  1.000000e-05
i_hi_anod           =  1.500000e-03 from=  1.600000e-05 to=  1.700000e-05
i_lo_anod           =  1.520000e-04 from=  2.300000e-05 to=  2.400000e-05
i_lo_cath           =  -1.480000e-04 from=  3.000000e-05 to=  3.100000e-05
dac_hi              =  -1.500000e-04 from=  9.000000e-06 to=  1.000000e-05
dac_lo              =  -1.500000e-04 from=  3.000000e-05 to=  3.100000e-05
"""


def logic(time, intervals, high=3.3):
    level = np.zeros_like(time)
    for start, stop in intervals:
        level[(time >= start) & (time < stop)] = high
    return level


def phase(time, rise, fall, amps, tau_on, tau_off):
    """The model's own onset from rise and its turn-off from fall."""
    omega = 2 * math.pi * FREQUENCY
    shape = np.zeros_like(time)
    on = (time >= rise) & (time < fall)
    shape[on] = model_fit.onset_response(time[on] - rise, tau_on, omega, ZETA)
    off = time >= fall
    shape[off] = 1 - model_fit.onset_response(time[off] - fall, tau_off, omega, ZETA)
    return amps * shape


def onset_run(cath=1.5e-3, anod=1.5e-3, tau_on=1.2e-6, tau_off=0.4e-6, tau_on_anod=0.6e-6,
              tau_wake=0.8e-6, r_low=30.0, r_high=40.0, discharge=27e-6):
    time = np.arange(0, END, 10e-9)
    ie = -phase(time, CATH_RISE, CATH_FALL, cath, tau_on, tau_off) * (time < ANOD_RISE)
    ie += phase(time, ANOD_RISE, ANOD_FALL, anod, tau_on_anod, tau_off) * (time < DIS_RISE)
    late = time >= DIS_RISE + 1e-6
    ie[late] = discharge
    awake = time >= PD_FALL
    idac = 150e-6 * (1 - np.exp(-(time - PD_FALL) / tau_wake)) * awake
    return {
        "time": time,
        "v(pdh)": logic(time, [(0, PD_FALL), (DIS_RISE, END + 1)]),
        "v(dish)": logic(time, [(2e-6, PD_FALL), (DIS_RISE, END + 1)]),
        "v(cathh)": logic(time, [(CATH_RISE, CATH_FALL)]),
        "v(anodh)": logic(time, [(ANOD_RISE, ANOD_FALL)]),
        "ie": ie,
        "idac": idac,
        "v(e1)": np.where(late, -discharge * r_low, 1.0),
        "v(e2)": np.where(late, discharge * r_high, 3.0),
    }


# FIT

def test_fit_recovers_a_known_model():
    parameters, details = model_fit.fit(GAIN_LOG, onset_run())
    assert parameters["unit_hi"] == pytest.approx(149e-6, rel=1e-6)
    assert parameters["unit_lo"] == pytest.approx(14.8e-6, rel=1e-6)
    assert parameters["anodic_gain"] == pytest.approx(1.5 / 1.49, rel=1e-6)
    assert parameters["anodic_gain_lo"] == pytest.approx(152 / 148, rel=1e-6)
    assert parameters["dac_unit"] == pytest.approx(15e-6, rel=1e-6)
    assert parameters["tau_wake"] == pytest.approx(0.8e-6, rel=0.02)
    assert parameters["f_onset"] == pytest.approx(FREQUENCY, rel=1e-6)
    assert parameters["zeta"] == ZETA
    assert parameters["tau_on"] == pytest.approx(1.2e-6, rel=0.02)
    assert parameters["tau_on_anod"] == pytest.approx(0.6e-6, rel=0.04)
    assert parameters["tau_off"] == pytest.approx(0.4e-6, rel=0.04)
    assert details["r_low"] == pytest.approx(30.0, rel=1e-3)
    assert details["r_high_side"] == pytest.approx(40.0, rel=1e-3)
    assert parameters["r_discharge"] == pytest.approx(35.0, rel=1e-3)


def test_phases_keep_their_own_onset():
    parameters = model_fit.fit(GAIN_LOG, onset_run(tau_on=0.6e-6, tau_on_anod=1.2e-6))[0]
    assert parameters["tau_on"] == pytest.approx(0.6e-6, rel=0.04)
    assert parameters["tau_on_anod"] == pytest.approx(1.2e-6, rel=0.04)


def test_lost_charge_of_the_onset_is_kept_exactly():
    omega = 2 * math.pi * FREQUENCY
    found = model_fit.fit(GAIN_LOG, onset_run(tau_on=2.4e-6))[1]["cathodic"]
    assert found["lost"] == pytest.approx(2.4e-6 + 2 * ZETA / omega, rel=0.01)
    assert found["tau_on"] + 2 * found["zeta"] / (2 * math.pi * found["f_onset"]) == pytest.approx(found["lost"], rel=1e-9)


def test_slow_wake_doubles_its_time_constant():
    parameters = model_fit.fit(GAIN_LOG, onset_run(tau_wake=0.4e-6))[0]
    assert parameters["tau_wake"] == pytest.approx(0.4e-6, rel=0.03)


def test_phase_in_the_wrong_direction_fails():
    with pytest.raises(WaveformError, match="not in its direction"):
        model_fit.fit(GAIN_LOG, onset_run(anod=-1.5e-3))


def test_discharge_into_the_double_layer_fails():
    with pytest.raises(WaveformError, match="discharge current"):
        model_fit.fit(GAIN_LOG, onset_run(discharge=-27e-6))


# GAIN LOG

def test_gain_sign_of_each_phase_is_checked():
    with pytest.raises(WaveformError, match="hi_cath"):
        model_fit.fit(GAIN_LOG.replace("-1.490000e-03", "1.490000e-03"), onset_run())


@pytest.mark.parametrize("garble", [
    lambda log: log.replace("i_lo_anod", "i_lo_andd"),
    lambda log: log.replace("1.520000e-04", "nan"),
    lambda log: log.replace("1.520000e-04", "failed"),
    lambda log: log + "i_hi_anod = 1.5e-03\n",
    lambda log: "",
])
def test_garbled_gain_log_fails(garble):
    with pytest.raises(WaveformError):
        model_fit.fit(garble(GAIN_LOG), onset_run())


def test_missing_onset_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        waveform.read(str(tmp_path / "onset.txt"), model_fit.ONSET_COLUMNS)


def test_onset_run_that_stops_early_fails():
    wave = {name: values[:2000] for name, values in onset_run().items()}
    with pytest.raises(WaveformError):
        model_fit.fit(GAIN_LOG, wave)


# PULSE TRAIN AND CHARGES

def train(pulses_run, period=2e-3):
    time = np.arange(0, pulses_run * period + 0.2e-3, 1e-6)
    dis = np.zeros_like(time)
    vdl = np.zeros_like(time)
    for number in range(pulses_run):
        start = 10e-6 + number * period
        dis[(time >= start) & (time < start + 3e-6)] = 1.2
        dis[(time >= start + 0.24e-3) & (time < start + 0.24e-3 + 0.5e-3 + 0.6e-3)] = 1.2
        vdl[time >= start] = (number + 1) * 1e-3
    return {"time": time, "v(dis)": dis, "vdl": vdl}


def test_discharge_ends_skip_the_predischarge():
    wave = train(4)
    ends = model_bench.discharge_ends(wave["time"], wave["v(dis)"], 0.6)
    assert len(ends) == 4
    assert ends[0] == pytest.approx(10e-6 + 0.24e-3 + 1.1e-3, abs=2e-6)


def test_train_figure_takes_each_discharge_end(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "PULSES", 4)
    path = pulses.write(str(tmp_path / "train.txt"), train(4))
    assert model_bench.train_figure(path, 1.2) == pytest.approx([1e-3, 2e-3, 3e-3, 4e-3])


def test_train_with_a_missing_pulse_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "PULSES", 5)
    path = pulses.write(str(tmp_path / "train.txt"), train(4))
    with pytest.raises(WaveformError, match="4 discharges"):
        model_bench.train_figure(path, 1.2)


def test_phase_charges_count_each_phase_to_the_next_command():
    cath, anod = model_bench.phase_charges(pulses.make(cath=1.5e-3, anod=0.75e-3))
    assert cath == pytest.approx(150e-9, rel=1e-3)
    assert anod == pytest.approx(75e-9, rel=1e-3)


def test_inline_sets_the_root_and_includes_relative_files(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "sub" / "part.spice").write_text("r1 a b 1k\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    (tmp_path / "body.spice").write_text("* body\n.include sub/part.spice\n.include /abs/kit.lib\n")
    text = model_bench.inline(str(tmp_path / "body.spice"), "/project")
    assert text == "* body\nr1 a b 1k\n.model m d_cosim sim_args=[\"/project/x.vvp\"]\n.include /abs/kit.lib\n"
