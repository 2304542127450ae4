import math

import numpy as np
import pytest

import model_bench
import model_fit
import pulses
import waveform
from waveform import WaveformError

# EDGES OF THE SYNTHETIC ONSET RUN
PD_FALL, LO_RISE, LO_FALL, HI_RISE, HI_FALL, DIS_RISE, END = 5e-6, 8e-6, 18e-6, 20e-6, 40e-6, 42e-6, 50e-6
FREQUENCY = model_fit.FREQUENCIES[12]   # a point of the fit's own grid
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


def phase(time, rise, fall, amps, delay_first, delay, tau_tail, first=0.1, tau_first=0.1e-6):
    """The model's own onset from rise and its turn-off from fall."""
    omega = 2 * math.pi * FREQUENCY
    trace = model_fit.onset_model(fall - rise, first, delay_first, tau_first, delay, omega, ZETA)
    grid = np.arange(len(trace)) * model_fit.STEP
    shape = np.interp(time - rise, grid, trace) * (time >= rise)
    off = time >= fall
    shape[off] = first * np.exp(-(time[off] - fall) / tau_tail)
    return amps * shape


def staircase(time, rise, fall, amps, steps, tau=20e-9, hold=0.4e-6, held=0.1):
    """An onset of exponential steps, each a (start, share) pair, with held of the current kept for
    hold after the command."""
    shape = np.zeros_like(time)
    for start, share in steps:
        moment = time - rise - start
        shape += share * (1 - np.exp(-np.maximum(moment, 0) / tau))
    shape[time < rise] = 0
    after = time >= fall
    shape[after] = held * (time[after] < fall + hold)
    return amps * shape


def onset_run(cath=1.5e-3, delay=2.4e-6, tau_tail=0.5e-6, tau_wake=0.4e-6, r_low=30.0, r_high=40.0,
              discharge=27e-6, low=150e-6, delay_first_lo=1.4e-6, tau_first_lo=0.2e-6, tau_tail_lo=0.3e-6,
              low_phase=(LO_RISE, LO_FALL), high=None):
    time = np.arange(0, END, 10e-9)
    if high is None:
        high = phase(time, HI_RISE, HI_FALL, cath, 1.0e-6, delay, tau_tail)
    ie = -high
    commands = [(HI_RISE, HI_FALL)]
    if low_phase:
        ie -= phase(time, *low_phase, low, delay_first_lo, delay, tau_tail_lo, first=1.0, tau_first=tau_first_lo)
        commands.insert(0, low_phase)
    ie *= time < DIS_RISE
    late = time >= DIS_RISE + 1e-6
    ie[late] = discharge
    awake = time >= PD_FALL
    idac = 150e-6 * (1 - np.exp(-(time - PD_FALL) / tau_wake)) * awake
    return {
        "time": time,
        "v(pdh)": logic(time, [(0, PD_FALL), (DIS_RISE, END + 1)]),
        "v(dish)": logic(time, [(2e-6, PD_FALL), (DIS_RISE, END + 1)]),
        "v(cathh)": logic(time, commands),
        "ie": ie,
        "idac": idac,
        "v(e1)": np.where(late, -discharge * r_low if discharge else -0.03, 1.0),
        "v(e2)": np.where(late, discharge * r_high if discharge else 0.03, 3.0),
    }


# FIT

def test_fit_recovers_a_known_model():
    parameters, details = model_fit.fit(GAIN_LOG, onset_run())
    assert parameters["unit_hi"] == pytest.approx(149e-6, rel=1e-6)
    assert parameters["unit_lo"] == pytest.approx(14.8e-6, rel=1e-6)
    assert parameters["anodic_gain"] == pytest.approx(1.5 / 1.49, rel=1e-6)
    assert parameters["anodic_gain_lo"] == pytest.approx(152 / 148, rel=1e-6)
    assert parameters["dac_unit"] == pytest.approx(15e-6, rel=1e-6)
    assert parameters["tau_wake"] == pytest.approx(0.4e-6, rel=0.02)
    # Neighbouring points of the grid of frequency and damping give nearly the same shape.
    assert parameters["f_onset"] == pytest.approx(FREQUENCY, rel=0.2)
    assert parameters["zeta"] == pytest.approx(ZETA, abs=0.15)
    assert parameters["first"] == pytest.approx(0.1, rel=0.01)
    assert parameters["tau_first"] == pytest.approx(0.1e-6, rel=0.25)
    assert parameters["delay_first"] == pytest.approx(1.0e-6, rel=0.05)
    assert parameters["delay"] == pytest.approx(2.4e-6, rel=0.02)
    assert parameters["tau_tail"] == pytest.approx(0.5e-6, rel=0.05)
    assert details["onset"]["shape_rms"] < 0.01
    assert parameters["r_discharge"] == pytest.approx(35.0, rel=1e-3)


def test_later_units_move_with_their_delay():
    parameters = model_fit.fit(GAIN_LOG, onset_run(delay=1.6e-6))[0]
    assert parameters["delay"] == pytest.approx(1.6e-6, rel=0.02)
    assert parameters["delay_first"] == pytest.approx(1.0e-6, rel=0.05)


def test_lost_charge_of_the_onset_is_kept_exactly():
    found = model_fit.fit(GAIN_LOG, onset_run(delay=3.2e-6))[1]["onset"]
    trace = model_fit.onset_model(model_fit.SHAPE_WINDOW, found["first"], found["delay_first"], found["tau_first"],
                                  found["delay"], 2 * math.pi * found["f_onset"], found["zeta"])
    lost = float(np.sum(model_fit.STEP * (2 - trace[1:] - trace[:-1]) / 2))
    assert lost == pytest.approx(found["lost"], rel=1e-3)
    assert found["delay"] == pytest.approx(3.2e-6, rel=0.02)


def test_slow_wake_doubles_its_time_constant():
    parameters = model_fit.fit(GAIN_LOG, onset_run(tau_wake=0.2e-6))[0]
    assert parameters["tau_wake"] == pytest.approx(0.2e-6, rel=0.03)


def test_dac_spike_at_the_handover_leaves_the_wake_up():
    run = onset_run()
    for start in (LO_RISE, HI_RISE):
        spike = (run["time"] >= start + 0.9e-6) & (run["time"] < start + 0.92e-6)
        run["idac"][spike] *= 1.06
    assert model_fit.fit(GAIN_LOG, run)[0]["tau_wake"] == pytest.approx(0.4e-6, rel=0.02)


def test_wake_up_past_the_first_command_fails():
    with pytest.raises(WaveformError, match="does not settle"):
        model_fit.fit(GAIN_LOG, onset_run(tau_wake=1.0e-6))


# FIRST STEP OF SEVERAL UNITS
# The first unit and the first segment reach the tissue together, and the other two segments
# follow one step apart; only the first unit is held after the command.
# The second staircase has the fast corners' spacing.
STAIRS = [[(1.2e-6, 0.4), (1.45e-6, 0.3), (1.7e-6, 0.3)], [(0.95e-6, 0.4), (1.05e-6, 0.3), (1.28e-6, 0.3)]]


@pytest.mark.parametrize("steps", STAIRS)
def test_first_step_of_several_units_is_read_whole(steps):
    high = staircase(np.arange(0, END, 10e-9), HI_RISE, HI_FALL, 1.5e-3, steps, tau=12e-9)
    parameters, details = model_fit.fit(GAIN_LOG, onset_run(high=high))
    assert parameters["first"] == pytest.approx(0.4, rel=0.01)
    assert parameters["delay_first"] == pytest.approx(steps[0][0], abs=10e-9)
    assert parameters["tau_first"] == pytest.approx(12e-9, rel=0.25)
    # The first step carries the turn-off of the held unit alone, with its charge. The command edge
    # is read half a sample early, which adds 5 ns of the whole current.
    assert parameters["first"] * parameters["tau_tail"] == pytest.approx(0.1 * 0.4e-6, abs=3e-9)
    found = details["onset"]
    trace = model_fit.onset_model(model_fit.SHAPE_WINDOW, found["first"], found["delay_first"], found["tau_first"],
                                  found["delay"], 2 * math.pi * found["f_onset"], found["zeta"])
    lost = float(np.sum(model_fit.STEP * (2 - trace[1:] - trace[:-1]) / 2))
    assert lost == pytest.approx(found["lost"], rel=1e-3)
    assert found["shape_rms"] < 0.05


def test_first_step_that_runs_into_the_next_fails():
    steps = [(1.2e-6, 0.4), (1.21e-6, 0.3), (1.7e-6, 0.3)]
    high = staircase(np.arange(0, END, 10e-9), HI_RISE, HI_FALL, 1.5e-3, steps)
    with pytest.raises(WaveformError, match="first step carries 0.[67]"):
        model_fit.fit(GAIN_LOG, onset_run(high=high))


def test_onset_without_a_plateau_fails():
    steps = [(1.2e-6 + 0.02e-6 * number, 0.1) for number in range(10)]
    high = staircase(np.arange(0, END, 10e-9), HI_RISE, HI_FALL, 1.5e-3, steps)
    with pytest.raises(WaveformError, match="first step carries"):
        model_fit.fit(GAIN_LOG, onset_run(high=high))


# LOW RANGE

def test_low_range_onset_recovers_a_known_model():
    parameters, details = model_fit.fit(GAIN_LOG, onset_run())
    assert parameters["delay_first_lo"] == pytest.approx(1.4e-6, rel=0.03)
    assert parameters["tau_first_lo"] == pytest.approx(0.2e-6, rel=0.1)
    assert parameters["tau_tail_lo"] == pytest.approx(0.3e-6, rel=0.03)
    assert details["onset_lo"]["shape_rms"] < 0.01
    assert abs(details["onset_lo"]["q_error_pct"]) < 0.05


def test_low_range_reads_an_exact_exponential():
    time = np.arange(0, 20e-6, 1e-9)
    start, fall = 1e-6, 11e-6
    moment = time - start - 1.2e-6
    current = 150e-6 * (1 - np.exp(-np.maximum(moment, 0) / 50e-9))
    current[time >= fall] = 150e-6 * np.exp(-(time[time >= fall] - fall) / 0.25e-6)
    found = model_fit.fit_low_range(time, current, start, fall, 19e-6, 1.5e-6)
    assert found["delay_first"] == pytest.approx(1.2e-6, abs=2e-9)
    assert found["tau_first"] == pytest.approx(50e-9, rel=0.02)
    assert found["tau_tail"] == pytest.approx(0.25e-6, rel=0.01)
    assert found["lost"] == pytest.approx(1.25e-6, rel=0.01)


def test_low_range_follows_its_own_phase():
    slow = model_fit.fit(GAIN_LOG, onset_run(delay_first_lo=2.8e-6, tau_first_lo=0.4e-6, tau_tail_lo=0.6e-6))[0]
    assert slow["delay_first_lo"] == pytest.approx(2.8e-6, rel=0.03)
    assert slow["tau_first_lo"] == pytest.approx(0.4e-6, rel=0.1)
    # The tail is read up to the next command, 2 us on.
    assert slow["tau_tail_lo"] == pytest.approx(0.6e-6 * (1 - math.exp(-2 / 0.6)), rel=0.01)
    assert slow["delay_first"] == pytest.approx(1.0e-6, rel=0.05)
    assert slow["tau_tail"] == pytest.approx(0.5e-6, rel=0.05)


def test_low_range_lost_charge_against_the_model():
    found = model_fit.fit(GAIN_LOG, onset_run())[1]["onset_lo"]
    extra = 0.3e-6    # a lead of 30% of the current for 1 us ahead of the onset
    run = onset_run()
    lead = (run["time"] >= LO_RISE + 0.2e-6) & (run["time"] < LO_RISE + 1.2e-6)
    run["ie"][lead] -= 0.3 * 150e-6
    leading = model_fit.fit(GAIN_LOG, run)[1]["onset_lo"]
    assert leading["lost"] == pytest.approx(found["lost"] - extra, rel=0.01)
    assert leading["q_error_pct"] - found["q_error_pct"] == pytest.approx(-extra / 100e-6 * 100, rel=0.02)


def test_run_without_a_low_range_phase_fails():
    with pytest.raises(WaveformError, match="no fall edge of DISH|no rise edge"):
        model_fit.fit(GAIN_LOG, onset_run(low_phase=None))


def test_low_range_phase_in_the_wrong_direction_fails():
    with pytest.raises(WaveformError, match="not in its direction"):
        model_fit.fit(GAIN_LOG, onset_run(low=-150e-6))


def test_short_low_range_phase_fails():
    with pytest.raises(WaveformError, match="too short"):
        model_fit.fit(GAIN_LOG, onset_run(low_phase=(LO_RISE, LO_RISE + 5e-6)))


def test_low_range_phase_that_never_settles_fails():
    run = onset_run()
    ramp = (run["time"] >= LO_RISE) & (run["time"] < LO_FALL)
    run["ie"][ramp] = -150e-6 * (run["time"][ramp] - LO_RISE) / (LO_FALL - LO_RISE)
    with pytest.raises(WaveformError, match="never reaches 90%"):
        model_fit.fit(GAIN_LOG, run)


def test_phase_in_the_wrong_direction_fails():
    with pytest.raises(WaveformError, match="not in its direction"):
        model_fit.fit(GAIN_LOG, onset_run(cath=-1.5e-3))


def test_open_discharge_switches_read_as_open():
    parameters = model_fit.fit(GAIN_LOG, onset_run(discharge=0.0))[0]
    assert parameters["r_discharge"] == pytest.approx(0.5 / model_fit.OPEN)


def test_current_against_the_double_layer_reads_as_open():
    parameters = model_fit.fit(GAIN_LOG, onset_run(r_low=-30.0, r_high=-40.0))[0]
    assert parameters["r_discharge"] == pytest.approx(0.5 / model_fit.OPEN)


def test_double_layer_of_either_sign_gives_the_same_switches():
    parameters = model_fit.fit(GAIN_LOG, onset_run(discharge=-27e-6))[0]
    assert parameters["r_discharge"] == pytest.approx(35.0, rel=1e-3)


def test_empty_double_layer_fails():
    run = onset_run()
    late = run["time"] >= DIS_RISE + 1e-6
    for name in ("ie", "v(e1)", "v(e2)"):
        run[name] = np.where(late, 0.0, run[name])
    with pytest.raises(WaveformError, match="empty"):
        model_fit.fit(GAIN_LOG, run)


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
