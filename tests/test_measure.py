# ------------------------------------------------------------------------------
# test_measure.py    known answers of the measurement code
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from illwake import measure, waves

F0 = 32768.0
VDD = 1.8


def square(time, frequency, start, duty=0.5, delay=0.0):
    """A 0/VDD square wave with 2 ns edges, low before start."""
    phase = ((time - start - delay) * frequency) % 1.0
    wave = np.where(phase < duty, VDD, 0.0)
    wave[time < start] = 0.0
    return wave


def grid(stop, step=20e-9):
    return np.arange(0, stop, step)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, True) == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, False) == pytest.approx([1.75])


def test_mean_frequency_known_answer():
    time = grid(1e-3)
    edges = measure.crossings(time, square(time, F0, 0.0), VDD / 2, True)
    assert measure.mean_frequency(edges, 0, 1e-3) == pytest.approx(F0, rel=1e-4)


def test_rising_and_falling_edges_differ_by_the_duty():
    time = grid(1e-3)
    wave = square(time, F0, 0.0, duty=0.3)
    rise = measure.crossings(time, wave, VDD / 2, True)
    fall = measure.crossings(time, wave, VDD / 2, False)
    width = fall[fall > rise[1]][0] - rise[1]
    assert width == pytest.approx(0.3 / F0, rel=1e-3)


def test_too_few_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.mean_frequency(np.array([1e-5, 4e-5]), 0, 1)


@pytest.mark.parametrize("values", [[1.0, -3.0, 2.0], [-3.0, 2.0, 1.0], [2.0, 1.0, -3.0]])
def test_worst_keeps_sign_in_any_order(values):
    assert measure.worst(values) == -3.0


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst([])


def test_box_method_known_answer():
    temperatures = [0, 18, 35, 53, 70]
    rising = [F0 * (1 + 100e-6 * (t - 35)) for t in temperatures]
    assert measure.box_tc_ppm(temperatures, rising) == pytest.approx(100, rel=1e-3)
    assert measure.box_tc_ppm(temperatures[::-1], rising[::-1]) == pytest.approx(100, rel=1e-3)


def test_box_method_sees_curvature_not_only_the_ends():
    temperatures = [0, 18, 35, 53, 70]
    bowed = [F0 * (1 - 2e-6 * (t - 35) ** 2) for t in temperatures]
    assert measure.box_tc_ppm(temperatures, bowed) == pytest.approx(2e-6 * 35 ** 2 / 70 * 1e6, rel=2e-3)


def test_box_method_refuses_one_temperature():
    with pytest.raises(measure.MeasureError):
        measure.box_tc_ppm([27, 27], [F0, F0])


def clock_from(time, frequency):
    """A 0/VDD square wave whose instantaneous frequency is given at every point."""
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    return np.where(phase % 1.0 < 0.5, VDD, 0.0), phase


PRESET_END = 0.5e-3
PRESET_ERROR = 0.1
SETTLE_TAU = 100e-6


def wake_table(early=False, runt=True, drop=False):
    """A wake-up whose loop starts 10 % high at the preset's release and settles with a 100 us time constant."""
    time = grid(4.6e-3, 10e-9)
    enable_on = 20e-6
    later = np.clip(time - PRESET_END, 0, None)
    frequency = F0 * (1 + PRESET_ERROR * np.exp(-later / SETTLE_TAU))
    loop, phase = clock_from(time, frequency)
    loop[time < enable_on + 30e-6] = 0.0

    # READY rises 5 us into a low phase, and EN falls a quarter period into a high phase
    low_starts = np.interp(np.arange(np.ceil(phase[time < 2.0e-3][-1]), 200) + 0.5, phase, time)
    ready = low_starts[0] + 5e-6
    enable_off = np.interp(np.ceil(np.interp(ready + 80 / F0, time, phase)), phase, time) + 0.25 / F0
    en = np.where((time > enable_on) & (time < enable_off), VDD, 0.0)
    clock = np.where(time > ready, loop, 0.0)
    last = np.interp(np.floor(np.interp(enable_off, time, phase)), phase, time)
    clock[time > (enable_off if runt else last + 0.5 / F0)] = 0.0
    if early:
        clock[(time > 1.0e-3) & (time < 1.0e-3 + 0.5 / F0)] = VDD
    if drop:
        missing = np.interp(np.ceil(np.interp(ready + 4 / F0, time, phase)) + np.array([0.0, 0.5]), phase, time)
        clock[(time > missing[0] - 1e-9) & (time < missing[1] + 1e-9)] = 0.0
    table = {"time": time, "v(en)": en, "v(clk)": clock, "v(ready)": np.where((time > ready) & (time < enable_off), VDD, 0.0),
             "i(vdda)": np.full_like(time, -200e-9), "v(xdut.ckv)": loop,
             "v(xdut.pre)": np.where((time > enable_on) & (time < PRESET_END), VDD, 0.0)}
    return table, enable_off, last


def test_wake_figures_known_answers():
    table, enable_off, last = wake_table(runt=False)
    figures = measure.wake(table, VDD)
    assert figures["f_khz"] == pytest.approx(F0 / 1e3, rel=1e-5)
    assert figures["early_edges"] == 0
    assert figures["runt_pulses"] == 0
    assert figures["dropped_pulses"] == 0
    assert figures["ready_err_pct"] < 0.05
    assert figures["lead_err_pct"] < 0.05
    assert figures["swing_pct"] == pytest.approx(100, abs=0.5)
    assert figures["i_active_na"] == pytest.approx(200, rel=1e-6)
    assert figures["t_preset_ms"] == pytest.approx(0.48, abs=1e-3)
    assert figures["preset_err_pct"] == pytest.approx(100 * PRESET_ERROR, rel=0.02)


def test_wake_settling_known_answer():
    # The instantaneous frequency enters 0.05 % after ln(200) time constants. An average
    # over eight cycles, dated at its end, enters four to five and a half cycles later.
    settle = measure.wake(wake_table(runt=False)[0], VDD)["settle_ms"] * 1e-3
    entry = SETTLE_TAU * np.log(PRESET_ERROR / 5e-4)
    assert entry + 4 / F0 <= settle <= entry + 5.5 / F0


def test_wake_counts_an_early_edge_and_a_runt():
    table, _, _ = wake_table(early=True, runt=True)
    figures = measure.wake(table, VDD)
    assert figures["early_edges"] == 1
    assert figures["runt_pulses"] == 1


def test_wake_lead_error_known_answer():
    # A margin that reaches back to 0.3 ms after the preset's release holds a first cycle
    # near 10 % * exp(-3) high, less by up to a cycle and a half of decay
    table, _, _ = wake_table(runt=False)
    ready = measure.first(measure.crossings(table["time"], table["v(ready)"], VDD / 2, True))
    figures = measure.wake(table, VDD, lead=ready - PRESET_END - 0.3e-3)
    highest = 100 * PRESET_ERROR * np.exp(-0.3e-3 / SETTLE_TAU)
    assert highest * np.exp(-1.5 / F0 / SETTLE_TAU) <= figures["lead_err_pct"] <= highest


def test_wake_counts_a_dropped_pulse():
    table, _, _ = wake_table(runt=False, drop=True)
    assert measure.wake(table, VDD)["dropped_pulses"] == 1


def test_wake_without_ready_fails():
    table, _, _ = wake_table()
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.wake(table, VDD)


def test_wake_still_moving_fails():
    table, _, _ = wake_table(runt=False)
    time = table["time"]
    drifting = F0 * (1 + 2e-3 * time / time[-1])
    table["v(xdut.ckv)"], _ = clock_from(time, drifting)
    with pytest.raises(measure.MeasureError):
        measure.wake(table, VDD)


def ringing_edges(amplitude, period=0.4e-3, stop=3e-3):
    time = np.arange(0, stop, 50e-9)
    frequency = F0 * (1 + amplitude * np.exp(-time / 2e-3) * np.sin(2 * np.pi * time / period))
    phase = np.cumsum(frequency) * 50e-9
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, time)


@pytest.mark.parametrize("amplitude", [5e-3, -5e-3])
def test_settled_frequency_refuses_a_ringing_window_in_either_direction(amplitude):
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(ringing_edges(amplitude), 2.5e-3, 3e-3)


def test_settled_frequency_of_a_steady_clock():
    edges = np.arange(0, 3e-3, 1 / F0) + 3e-6
    assert measure.settled_frequency(edges, 2e-3, 3e-3) == pytest.approx(F0, rel=1e-9)


def test_settled_frequency_tolerance_is_a_share_not_a_percent():
    # Halves 0.03 % apart fail at the default 2e-4 and pass at 5e-4
    steady = np.arange(0, 2.5e-3, 1 / F0)
    edges = np.concatenate([steady, steady[-1] + np.arange(1, 17) / (F0 * 1.0003)])
    start, stop = steady[-1] - 16 / F0 - 1e-9, edges[-1] + 1e-9
    with pytest.raises(measure.MeasureError):
        measure.settled_frequency(edges, start, stop)
    assert measure.settled_frequency(edges, start, stop, tolerance=5e-4) == pytest.approx(F0 * 1.00015, rel=2e-5)


def ramp_table(enable_at, early=False):
    time = grid(3.3e-3, 20e-9)
    supply = np.clip(time / 100e-6, 0, 1) * VDD
    ready = 2.5e-3
    clock = np.where(time > ready, square(time, F0, ready + 5e-6), 0.0)
    if early:
        clock[(time > 1.0e-3) & (time < 1.0e-3 + 0.5 / F0)] = VDD
    return {"time": time, "v(vdda)": supply, "v(en)": np.where(time > enable_at, supply, 0.0), "v(clk)": clock,
            "v(ready)": np.where(time > ready, VDD, 0.0), "v(xdut.por)": np.where(time < 80e-6, supply, 0.0)}


@pytest.mark.parametrize("enable_at, start", [(0.0, 90e-6), (200e-6, 200e-6)])
def test_ramp_counts_from_the_later_of_supply_and_enable(enable_at, start):
    # VDD passes 1.62 V at 90 % of its 100 us ramp to 1.8 V
    figures = measure.ramp(ramp_table(enable_at), VDD)
    assert figures["t_ready_ms"] == pytest.approx((2.5e-3 - start) * 1e3, abs=1e-4)
    assert figures["early_edges"] == 0
    assert figures["ready_rises"] == 1
    assert figures["t_reset_us"] == pytest.approx(80, abs=0.05)


def test_ramp_counts_an_early_edge_and_refuses_no_ready():
    assert measure.ramp(ramp_table(0.0, early=True), VDD)["early_edges"] == 1
    table = ramp_table(0.0)
    table["v(ready)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.ramp(table, VDD)


def test_reader_refuses_garbled_and_missing(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(clk)\n0 0\n1e-9 1.8\n")
    assert waves.read(good, ["v(clk)"])["v(clk)"][1] == 1.8
    with pytest.raises(waves.WaveError):
        waves.read(good, ["v(ready)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(clk)\n0 0\n1e-9 abc\n")
    with pytest.raises(waves.WaveError):
        waves.read(garbled)
    short = tmp_path / "short.txt"
    short.write_text("time v(clk)\n0 0 5\n1e-9 1\n")
    with pytest.raises(waves.WaveError):
        waves.read(short)
    with pytest.raises(waves.WaveError):
        waves.read(tmp_path / "absent.txt")


def second_order_edges(step_at, step, damping, natural_hz, stop=3e-3):
    """Rising edges of an oscillator whose frequency makes a second-order step response."""
    omega = 2 * np.pi * natural_hz
    time = np.arange(0, stop, 50e-9)
    later = np.clip(time - step_at, 0, None)
    damped = omega * np.sqrt(1 - damping ** 2)
    response = 1 - np.exp(-damping * omega * later) * (np.cos(damped * later) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * later))
    frequency = F0 * (1 + step * np.where(time > step_at, response, 0.0))
    phase = np.cumsum(frequency) * 50e-9
    return np.interp(np.arange(1, np.floor(phase[-1])), phase, time)


@pytest.mark.parametrize("step", [-0.0068, 0.0068])
def test_overshoot_known_answer_both_directions(step):
    edges = second_order_edges(1.5e-3, step, 0.5, 1000)
    expected = 100 * np.exp(-np.pi * 0.5 / np.sqrt(1 - 0.25))
    assert measure.step_overshoot(edges, 1.5e-3) == pytest.approx(expected, abs=2.0)


def test_overdamped_step_has_no_overshoot():
    edges = second_order_edges(1.5e-3, -0.0068, 0.99, 1500)
    assert measure.step_overshoot(edges, 1.5e-3) < 1.0


def test_step_on_a_moving_loop_fails():
    # A 0.68 % step taken while the loop still climbs by 1 % a millisecond
    time = np.arange(0, 3e-3, 50e-9)
    frequency = F0 * (1 + np.where(time < 1.5e-3, 10.0 * (time - 1.5e-3), 0.0068))
    phase = np.cumsum(frequency) * 50e-9
    edges = np.interp(np.arange(1, np.floor(phase[-1])), phase, time)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(edges, 1.5e-3)


def test_step_that_moves_nothing_fails():
    edges = np.arange(0, 3e-3, 1 / F0)
    with pytest.raises(measure.MeasureError):
        measure.step_overshoot(edges, 1.5e-3)


# ------------------------------------------------------------------------------
# Reference start-up
# ------------------------------------------------------------------------------

def exponential(time, start, final, tau):
    return np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))


def test_settling_known_answer():
    # 5 % of the final level is reached after 3 time constants (ln 20 = 3.0)
    time = np.linspace(0, 600e-6, 60001)
    value = exponential(time, 100e-6, 35e-9, 20e-6)
    assert measure.settling_time(time, value, 100e-6, 0.05) == pytest.approx(20e-6 * np.log(20), rel=0.01)


def test_settling_counts_an_undershoot_after_entering_the_band():
    time = np.linspace(0, 600e-6, 60001)
    value = exponential(time, 100e-6, 35e-9, 5e-6)
    value[(time > 150e-6) & (time < 180e-6)] = 25e-9
    assert measure.settling_time(time, value, 100e-6, 0.05) == pytest.approx(80e-6, abs=0.1e-6)


def test_settling_that_never_ends_fails():
    time = np.linspace(0, 600e-6, 6001)
    value = 35e-9 * (1 + 0.2 * np.sin(2 * np.pi * 5e4 * time))
    value[-1] = 60e-9
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, value, 100e-6, 0.05, final_span=1e-7)


def start_table(ir_tau, isc_tau):
    time = np.linspace(0, 600e-6, 60001)
    table = {"time": time, "v(run)": np.where(time < 100e-6, 0.0, VDD)}
    for name, final, tau in (("ir", 35e-9, ir_tau), ("isc", 35.7e-9, isc_tau), ("ibota", 5e-9, 1e-6),
                             ("ibvco", 4e-9, 1e-6), ("ibnoc", 2e-9, 1e-6)):
        table[f"i(v{name})"] = exponential(time, 100e-6, final, tau)
    table["i(vdd)"] = -(np.where(time < 100e-6, 0.3e-9, 110e-9))
    return table


@pytest.mark.parametrize("taus", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_bmstart_takes_the_slower_output_in_either_order(taus):
    figures = measure.bmstart(start_table(*taus), VDD)
    assert figures["t_us"] == pytest.approx(20 * np.log(20), rel=0.01)
    assert figures["ir_na"] == pytest.approx(35.0, rel=1e-3)
    assert figures["ratio_pct"] == pytest.approx(2.0, rel=0.01)
    assert figures["i_na"] == pytest.approx(110.0, rel=1e-3)
    assert figures["i_off_na"] == pytest.approx(0.3, rel=1e-3)
    assert figures["i_core_na"] == pytest.approx(110 - 35 - 35.7 - 5 - 4 - 2, rel=1e-3)


def test_bmstart_without_run_fails():
    table = start_table(10e-6, 10e-6)
    table["v(run)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.bmstart(table, VDD)


# ------------------------------------------------------------------------------
# noc start-up
# ------------------------------------------------------------------------------

RUN_AT = 5e-6
PERIOD = 1 / F0


def phases_table(p2_lead, cycles=10, step=1e-9):
    """P1 high for 45 % of each cycle from RUN, P2 rising p2_lead before P1 falls."""
    time = np.arange(0, RUN_AT + cycles * PERIOD, step)
    p1 = square(time, F0, RUN_AT, duty=0.45)
    p2 = square(time, F0, RUN_AT, duty=0.45, delay=0.45 * PERIOD - p2_lead)
    return {"time": time, "v(run)": np.where(time < RUN_AT, 0.0, VDD), "v(p1)": p1, "v(p2)": p2}


def test_nocstart_overlap_known_answer():
    figures = measure.nocstart(phases_table(300e-9), VDD)
    assert figures["overlap_ns"] == pytest.approx(10 * 300, rel=0.01)
    assert figures["p1_pulses"] == 10


def test_nocstart_overlap_scales_with_the_overlap():
    short = measure.nocstart(phases_table(150e-9), VDD)["overlap_ns"]
    long = measure.nocstart(phases_table(300e-9), VDD)["overlap_ns"]
    assert long / short == pytest.approx(2.0, rel=0.02)


def test_nocstart_gap_is_not_an_overlap():
    assert measure.nocstart(phases_table(-300e-9), VDD)["overlap_ns"] == 0


def test_nocstart_takes_either_phase_first():
    table = phases_table(300e-9)
    table["v(p1)"], table["v(p2)"] = table["v(p2)"], table["v(p1)"]
    assert measure.nocstart(table, VDD)["overlap_ns"] == pytest.approx(10 * 300, rel=0.01)


def test_nocstart_overlap_inside_one_step():
    time = np.array([0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6, 7e-6, 8e-6])
    table = {"time": time, "v(run)": np.array([0, VDD, VDD, VDD, VDD, VDD, VDD, VDD, VDD]),
             "v(p1)": np.array([0, VDD, 0, VDD, 0, VDD, 0, 0, 0]),
             "v(p2)": np.array([0, 0, VDD, 0, VDD, 0, VDD, 0, 0])}
    assert measure.nocstart(table, VDD)["overlap_ns"] == 0
    table["v(p2)"] = np.array([0, 0, VDD, VDD, VDD, 0, VDD, 0, 0])
    assert measure.nocstart(table, VDD)["overlap_ns"] == pytest.approx(1000.0)


def test_nocstart_counts_nothing_before_run():
    table = phases_table(300e-9)
    early = table["time"] < RUN_AT
    table["v(p1)"][early], table["v(p2)"][early] = VDD, VDD
    assert measure.nocstart(table, VDD)["overlap_ns"] == pytest.approx(10 * 300, rel=0.01)


def test_nocstart_without_run_or_phases_fails():
    table = phases_table(300e-9)
    table["v(run)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.nocstart(table, VDD)
    table = phases_table(300e-9)
    table["v(p2)"] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasureError):
        measure.nocstart(table, VDD)


def test_nocstart_garbled_table_fails(tmp_path):
    path = tmp_path / "nocstart.txt"
    path.write_text("time v(run) v(p1) v(p2)\n0 0 0 0\n1e-6 1.8 nan 0\n")
    with pytest.raises(waves.WaveError):
        waves.read(path, ["v(run)", "v(p1)", "v(p2)"])
    path.write_text("time v(run) v(p1)\n0 0 0\n1e-6 1.8 1.8\n2e-6 1.8 0\n")
    with pytest.raises(waves.WaveError):
        waves.read(path, ["v(run)", "v(p1)", "v(p2)"])


# ------------------------------------------------------------------------------
# Stop
# ------------------------------------------------------------------------------

def stop_table(runt):
    table, enable_off, last = wake_table(runt=runt)
    time = table["time"]
    run_off = enable_off + 20e-6
    table["v(xdut.run)"] = np.where((time > 20e-6) & (time < run_off), VDD, 0.0)
    return table, enable_off, run_off


def test_stop_whole_last_pulse():
    table, enable_off, run_off = stop_table(runt=False)
    figures = measure.stop(table, VDD)
    assert figures["runt_pulses"] == 0
    assert figures["last_pulse_pct"] == pytest.approx(100, abs=1)
    assert figures["run_off_us"] == pytest.approx(20, abs=0.05)
    assert figures["clk_after_v"] == 0


def test_stop_counts_a_cut_last_pulse():
    # EN falls a quarter period into a pulse, which the gate cuts to half its width
    table, _, _ = stop_table(runt=True)
    figures = measure.stop(table, VDD)
    assert figures["runt_pulses"] == 1
    assert figures["last_pulse_pct"] == pytest.approx(50, abs=1)


def test_stop_without_run_falling_fails():
    table, _, _ = stop_table(runt=False)
    table["v(xdut.run)"] = np.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasureError):
        measure.stop(table, VDD)


# ------------------------------------------------------------------------------
# Supply dip
# ------------------------------------------------------------------------------

DIP_START = 1.0e-3
DIP_FLOOR = DIP_START + 8e-6 + 0.82 * 3e-6
CLOCK_BACK = 100e-6
SLOW = 0.95 * F0
SLOW_CYCLES = 10


def dip_table(comes_back=True, stops=True, early=False):
    """A clock that stops in a dip at 1 ms, returns 100 us after VDD and runs 5 % slow for ten cycles.

    VDD falls to 0.8 V in 3 us, stays 5 us and returns in 3 us, regaining 1.62 V at DIP_FLOOR.
    """
    time = grid(2.0e-3, 10e-9)
    enable_on, ready, enable_off = 20e-6, 0.3e-3, 1.7e-3
    supply = np.interp(time, [0, DIP_START, DIP_START + 3e-6, DIP_START + 8e-6, DIP_START + 11e-6, 1],
                       [VDD, VDD, 0.8, 0.8, VDD, VDD])
    first_edge = DIP_FLOOR + CLOCK_BACK
    restart = first_edge - 0.5 / SLOW
    slow_end = first_edge + SLOW_CYCLES / SLOW
    frequency = np.where(time < slow_end, SLOW, F0)
    phase = np.concatenate([[0.0], np.cumsum(frequency[:-1] * np.diff(time))])
    phase -= np.interp(restart, time, phase) - 0.5
    ckv = np.where(time < DIP_START, square(time, F0, 0.0), 0.0)
    if comes_back:
        ckv = np.where(time > restart, np.where(phase % 1.0 < 0.5, VDD, 0.0), ckv)
    clock = np.where((time > ready) & (time < enable_off), ckv, 0.0)
    if early:
        clock[(time > 0.1e-3) & (time < 0.1e-3 + 0.5 / F0)] = VDD
    run = (time > enable_on) & (time < (enable_off + 20e-6 if stops else np.inf))
    return {"time": time, "v(vdda)": supply, "v(en)": np.where((time > enable_on) & (time < enable_off), VDD, 0.0),
            "v(clk)": clock, "v(ready)": np.where((time > ready) & (time < enable_off), supply, 0.0),
            "v(xdut.ckv)": ckv, "v(xdut.run)": np.where(run, VDD, 0.0)}


def test_dip_known_answers():
    figures = measure.dip(dip_table(), VDD)
    assert figures["dip_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["ckv_back_us"] == pytest.approx(CLOCK_BACK * 1e6, abs=0.05)
    slow_end = DIP_FLOOR + CLOCK_BACK + SLOW_CYCLES / SLOW
    assert figures["relock_us"] == pytest.approx((slow_end + 1 / F0 - DIP_FLOOR) * 1e6, abs=0.05)
    assert figures["clk_err_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["clk_ready_low"] == 0
    assert figures["ready_end"] == 1
    assert figures["run_stops"] == 1
    assert figures["run_off_us"] == pytest.approx(20, abs=0.05)


def test_dip_counts_an_edge_while_ready_is_low():
    assert measure.dip(dip_table(early=True), VDD)["clk_ready_low"] == 1


def test_dip_leaves_out_what_never_happened():
    figures = measure.dip(dip_table(comes_back=False, stops=False), VDD)
    assert figures["ckv_edges"] == 0
    assert figures["run_stops"] == 0
    for name in ("ckv_back_us", "relock_us", "run_off_us", "clk_err_pct"):
        assert name not in figures


def test_dip_without_a_dip_fails():
    table = dip_table()
    table["v(vdda)"] = np.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasureError):
        measure.dip(table, VDD)


def test_dip_with_garbled_supply_fails():
    # EN falls while VDD is still low
    table = dip_table()
    table["v(vdda)"] = np.where(table["time"] > DIP_START, 0.8, VDD)
    with pytest.raises(measure.MeasureError):
        measure.dip(table, VDD)


# ------------------------------------------------------------------------------
# Short restart and false lock
# ------------------------------------------------------------------------------

def bursts(time, pieces):
    """A 0/VDD clock that runs at each piece's frequency from its start to its stop."""
    wave = np.zeros_like(time)
    for start, stop, frequency in pieces:
        inside = (time >= start) & (time < stop)
        wave[inside] = np.where(((time[inside] - start) * frequency) % 1.0 < 0.5, VDD, 0.0)
    return wave


def levels(time, changes):
    """A 0/VDD level that toggles at each time in changes, low at first."""
    return VDD * (np.searchsorted(np.asarray(changes), time, side="right") % 2)


def restart_table(second_ready=2.2e-3, stop=5.931e-3):
    time = grid(stop)
    after = 1.01 * F0
    table = {"time": time,
             "v(en)": levels(time, [20e-6, 0.25e-3, 0.281e-3, 2.9e-3, 2.931e-3]),
             "v(xdut.run)": levels(time, [20e-6, 0.25e-3, 0.281e-3, 2.91e-3, 2.931e-3]),
             "v(ready)": levels(time, [0.281e-3 + 2.1e-3, 2.9e-3, 2.931e-3 + second_ready]),
             "v(xdut.ckv)": bursts(time, [(25e-6, 0.25e-3, F0), (0.293e-3, 2.91e-3, F0), (2.938e-3, stop, after)])}
    table["v(clk)"] = table["v(xdut.ckv)"]
    return table


def test_restart_known_answers():
    figures = measure.restart(restart_table(), VDD)
    assert figures["drop1_run_low_us"] == pytest.approx(31, rel=1e-2)
    assert figures["drop1_ckv_us"] == pytest.approx(12, rel=1e-2)
    assert figures["drop1_ready_ms"] == pytest.approx(2.1, rel=1e-3)
    assert figures["drop2_run_low_us"] == pytest.approx(21, rel=1e-2)
    assert figures["drop2_ckv_us"] == pytest.approx(7, rel=1e-2)
    assert figures["drop2_ready_ms"] == pytest.approx(2.2, rel=1e-3)
    assert figures["f_err_pct"] == pytest.approx(1.0, rel=1e-2)


def test_restart_without_ready_gives_no_frequency():
    figures = measure.restart(restart_table(second_ready=3.5e-3, stop=6.5e-3), VDD)
    assert figures["drop2_ready"] == 0
    assert "f_err_pct" not in figures


def test_restart_refuses_a_short_record_and_no_drop():
    with pytest.raises(measure.MeasureError):
        measure.restart(restart_table(second_ready=3.5e-3), VDD)
    table = restart_table()
    table["v(en)"] = levels(table["time"], [20e-6])
    with pytest.raises(measure.MeasureError):
        measure.restart(table, VDD)


def released_table(top, tau, release=0.3e-3, stop=2e-3, climb=0.0):
    """The core loop forced at 0.75 V to the top frequency, then returning with tau.

    A climb makes VCTRL rise after the release by that much at the end of the record.
    """
    time = grid(stop)
    frequency = np.where(time < release, top, F0 + (top - F0) * np.exp(-(time - release) / tau))
    phase = np.concatenate([[0.0], np.cumsum(frequency[1:] * np.diff(time))])
    after = np.clip((time - release) / (stop - release), 0, 1)
    vctrl = np.where(time < release, 0.75, 0.6 + 0.15 * (climb != 0) + climb * after)
    return {"time": time, "v(ckv)": np.where(phase % 1.0 < 0.5, VDD, 0.0),
            "v(force)": VDD * (time < release), "v(xcore.vctrl)": vctrl,
            "v(xcore.vhold)": np.full_like(time, 0.2), "v(vtop)": np.full_like(time, 0.75)}


def test_falselock_return_known_answer():
    figures = measure.falselock(released_table(250e3, 0.1e-3), VDD)
    assert figures["f_forced_khz"] == pytest.approx(250, rel=1e-3)
    assert figures["v_forced_v"] == pytest.approx(0.75)
    assert figures["f_end_khz"] == pytest.approx(F0 / 1e3, rel=1e-3)
    assert figures["back"] == 1 and figures["ran_away"] == 0
    assert figures["vctrl_end_v"] == pytest.approx(0.6)
    # 0.1 ms times ln(217 kHz / 164 Hz), and up to 8 cycles of the running average
    assert 0.70 <= figures["t_back_ms"] <= 0.97


def test_falselock_stuck_at_the_top_is_not_back():
    figures = measure.falselock(released_table(250e3, 1e9), VDD)
    assert figures["back"] == 0
    assert "t_back_ms" not in figures


@pytest.mark.parametrize("climb, ran_away", [(0.06, 1), (-0.06, 0)])
def test_falselock_runaway_stop_is_not_back(climb, ran_away):
    table = released_table(250e3, 1e9, stop=0.5e-3, climb=climb)
    if ran_away:
        figures = measure.falselock(table, VDD)
        assert figures["back"] == 0 and figures["ran_away"] == 1
        assert figures["vctrl_end_v"] == pytest.approx(0.81, abs=1e-3)
    else:
        with pytest.raises(measure.MeasureError):
            measure.falselock(table, VDD)


def test_falselock_without_release_fails():
    table = released_table(250e3, 0.1e-3)
    table["v(force)"] = np.full_like(table["time"], VDD)
    with pytest.raises(measure.MeasureError):
        measure.falselock(table, VDD)


def test_falselock_without_the_forced_level_fails():
    table = released_table(250e3, 0.1e-3)
    del table["v(vtop)"]
    with pytest.raises(KeyError):
        measure.falselock(table, VDD)
