# ------------------------------------------------------------------------------
# measure.py    edges, frequency and wake-up figures from waveforms
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(Exception):
    """The waveform does not hold what the measurement needs."""


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    above = value >= level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = value[index], value[index + 1]
    return time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])


def first(edges, after=-np.inf, what="edge"):
    later = edges[edges > after]
    if not len(later):
        raise MeasureError(f"no {what} after {after:g} s")
    return later[0]


def mean_frequency(edges, start, stop, least=4):
    """Mean frequency of the rising edges inside [start, stop], over whole cycles."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least + 1:
        raise MeasureError(f"{len(inside)} edges between {start:g} and {stop:g} s, at least {least + 1} needed")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settled_frequency(edges, start, stop, tolerance=2e-4, least=8):
    """Mean frequency over [start, stop], refused when the window's two halves disagree.

    A loop that still rings or drifts reads wrong by its motion, so a run whose halves differ by
    more than the tolerance (a share) is a failed run, not a figure.
    """
    middle = (start + stop) / 2
    first_half = mean_frequency(edges, start, middle, least // 2)
    second_half = mean_frequency(edges, middle, stop, least // 2)
    if abs(second_half / first_half - 1) > tolerance:
        raise MeasureError(f"not settled: the halves of {start:g} to {stop:g} s differ by "
                           f"{100 * (second_half / first_half - 1):+.4f} %")
    return mean_frequency(edges, start, stop, least)


def cycle_errors_pct(edges, reference):
    """Each cycle's frequency between successive edges against the reference, in %."""
    return 100 * (1 / np.diff(edges) / reference - 1)


def worst(values, key=abs):
    """The value with the largest key, keeping its sign."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to pick the worst of")
    return max(values, key=key)


def average(time, value, start, stop):
    """Time average of value over [start, stop], for unevenly spaced points."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 2 or stop <= start:
        raise MeasureError(f"no points to average between {start:g} and {stop:g} s")
    return np.trapezoid(value[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def box_tc_ppm(temperatures, frequencies):
    """Box-method drift: (f_max - f_min) / (f_mean * (T_max - T_min)), in ppm per degree."""
    temperatures, frequencies = np.asarray(temperatures, float), np.asarray(frequencies, float)
    if len(temperatures) != len(frequencies) or len(temperatures) < 2:
        raise MeasureError("the box method needs a frequency at two or more temperatures")
    span = temperatures.max() - temperatures.min()
    if span <= 0 or not np.all(frequencies > 0):
        raise MeasureError("the box method needs distinct temperatures and positive frequencies")
    return 1e6 * (frequencies.max() - frequencies.min()) / (frequencies.mean() * span)


def pulses(clock_rise, clock_fall, after, whole=0.8):
    """Widths of the CLK pulses that rise after a time, how many are cut short, and the median.

    A pulse is cut short when it is narrower than a share of the median one, or never falls.
    """
    widths = []
    for rise in clock_rise[clock_rise > after]:
        fall = clock_fall[clock_fall > rise]
        widths.append(fall[0] - rise if len(fall) else np.inf)
    finished = [width for width in widths if np.isfinite(width)]
    if not finished:
        raise MeasureError("no whole CLK pulse")
    typical = np.median(finished)
    return widths, int(sum(width < whole * typical or not np.isfinite(width) for width in widths)), typical


def cycle_settling(edges, start, final, band, smooth=8):
    """Time from start until the frequency, averaged over smooth cycles, last leaves a band around final.

    Each average is dated at the end of its cycles, so the figure is never early.
    """
    later = edges[edges > start]
    if len(later) < 2 * smooth:
        raise MeasureError(f"{len(later)} edges after {start:g} s, too few to see the loop settle")
    averaged = smooth / (later[smooth:] - later[:-smooth])
    outside = np.flatnonzero(np.abs(averaged / final - 1) > band)
    if not len(outside):
        return later[smooth] - start
    if outside[-1] == len(averaged) - 1:
        raise MeasureError("the frequency is still outside the settling band at the end of the record")
    return later[smooth + outside[-1] + 1] - start


def wake(table, vdd, settle=2e-3, whole=0.8, band=5e-4, lead=0.3e-3):
    """Figures of one wake-up: EN rises, the loop runs, then EN falls.

    The settled frequency is the mean of the last 2 ms before EN falls. Halves of 0.5 ms wandered
    by up to 0.02 % at reltol 1e-3 on settled runs, so the window is as long as the run allows.
    """
    time, half = table["time"], vdd / 2
    enable_on = first(crossings(time, table["v(en)"], half, True), what="rising EN")
    enable_off = first(crossings(time, table["v(en)"], half, False), enable_on, "falling EN")
    clock_rise = crossings(time, table["v(clk)"], half, True)
    clock_fall = crossings(time, table["v(clk)"], half, False)
    loop_rise = crossings(time, table["v(xdut.ckv)"], half, True)
    ready = first(crossings(time, table["v(ready)"], half, True), enable_on, "rising READY")
    preset_end = first(crossings(time, table["v(xdut.pre)"], half, False), enable_on, "falling PRE")

    settled = settled_frequency(loop_rise, enable_off - settle, enable_off)
    running = clock_rise[(clock_rise > ready) & (clock_rise < enable_off)]
    if len(running) < 2:
        raise MeasureError("fewer than two CLK cycles after READY")
    errors = cycle_errors_pct(running, settled)
    leading = loop_rise[(loop_rise > ready - lead) & (loop_rise < ready)]
    if len(leading) < 2:
        raise MeasureError("fewer than two CKV cycles in the margin ahead of READY")
    lead_errors = cycle_errors_pct(leading, settled)
    passed = np.sum((loop_rise > ready) & (loop_rise < enable_off))
    delivered = np.sum((clock_rise > ready) & (clock_rise < enable_off + 1e-6))
    preset = mean_frequency(loop_rise, preset_end - 4.5 / settled, preset_end, 3)

    widths, cut, _ = pulses(clock_rise, clock_fall, enable_on, whole)

    highs = [np.interp(rise + width / 2, time, table["v(clk)"]) for rise, width in zip(clock_rise, widths) if np.isfinite(width)]
    lows = [np.interp((fall + rise) / 2, time, table["v(clk)"]) for fall, rise in zip(clock_fall, clock_rise[1:]) if rise > fall]
    if not lows:
        raise MeasureError("no CLK low phase between two pulses")

    current = -average(time, table["i(vdda)"], enable_off - settle, enable_off)
    return {
        "f_khz": settled / 1e3,
        "t_ready_ms": (ready - enable_on) * 1e3,
        "early_edges": int(np.sum(clock_rise < ready)),
        "ready_err_pct": abs(worst(errors)),
        "lead_err_pct": abs(worst(lead_errors)),
        "dropped_pulses": int(passed - delivered),
        "runt_pulses": int(cut),
        "swing_pct": 100 * (min(highs) - max(lows)) / vdd,
        "i_active_na": current * 1e9,
        "preset_err_pct": 100 * (preset / settled - 1),
        "t_preset_ms": (preset_end - enable_on) * 1e3,
        "settle_ms": cycle_settling(loop_rise, preset_end, settled, band) * 1e3,
    }


def ramp(table, vdd, floor=1.62):
    """Figures of a power-up: READY and CLK against the later of VDD reaching its floor and EN rising."""
    time, half = table["time"], vdd / 2
    supplied = first(crossings(time, table["v(vdda)"], min(floor, 0.999 * vdd), True), what="VDD reaching its floor")
    enable_on = first(crossings(time, table["v(en)"], half, True), what="rising EN")
    start = max(supplied, enable_on)
    ready_rise = crossings(time, table["v(ready)"], half, True)
    ready = first(ready_rise, what="rising READY")
    clock_rise = crossings(time, table["v(clk)"], half, True)
    reset = first(crossings(time, table["v(xdut.por)"], half, False), what="power-on reset release")
    return {
        "t_ready_ms": (ready - start) * 1e3,
        "early_edges": int(np.sum(clock_rise < ready)),
        "ready_rises": len(ready_rise),
        "t_reset_us": reset * 1e6,
    }


def settling_time(time, value, start, band, final_span=50e-6):
    """Time from start until value last enters a band (a share) around its final level.

    The final level is the average over the last final_span of the record.
    """
    final = average(time, value, time[-1] - final_span, time[-1])
    if final == 0:
        raise MeasureError("the final level is zero, so no band can be drawn round it")
    outside = np.flatnonzero((time >= start) & (np.abs(value - final) > band * abs(final)))
    if not len(outside):
        return 0.0
    if outside[-1] == len(time) - 1:
        raise MeasureError("the record ends outside the settling band")
    return time[outside[-1] + 1] - start


def bmstart(table, vdd, band=0.05, final_span=50e-6):
    """Start-up time and output currents of the reference after RUN rises."""
    time = table["time"]
    run = first(crossings(time, table["v(run)"], vdd / 2, True), what="rising RUN")
    outputs = {name: table[f"i(v{name})"] for name in ("ir", "isc", "ibota", "ibvco", "ibnoc")}
    final = {name: average(time, value, time[-1] - final_span, time[-1]) for name, value in outputs.items()}
    supply = -average(time, table["i(vdd)"], time[-1] - final_span, time[-1])
    idle = -average(time, table["i(vdd)"], 0.2 * run, 0.9 * run)
    settle = max(settling_time(time, outputs[name], run, band, final_span) for name in ("ir", "isc"))
    figures = {"t_us": settle * 1e6}
    figures.update({f"{name}_na": value * 1e9 for name, value in final.items()})
    figures["ratio_pct"] = 100 * (final["isc"] / final["ir"] - 1)
    figures["i_na"] = supply * 1e9
    figures["i_core_na"] = (supply - sum(final.values())) * 1e9
    figures["i_off_na"] = idle * 1e9
    return figures


def above_spans(value, level):
    """Start and end, as shares of each step, of the part of each step where value >= level."""
    before, after = value[:-1], value[1:]
    with np.errstate(divide="ignore", invalid="ignore"):
        cross = np.clip((level - before) / (after - before), 0.0, 1.0)
    start = np.where(before >= level, 0.0, np.where(after >= level, cross, 1.0))
    end = np.where(before >= level, np.where(after >= level, 1.0, cross), 1.0)
    return start, np.maximum(end, start)


def both_high(time, first_value, second_value, level, after=-np.inf):
    """Time over which both values are at or above level, after a given time.

    Each value is taken as linear between points, so an overlap shorter than a step is still seen.
    """
    first_start, first_end = above_spans(first_value, level)
    second_start, second_end = above_spans(second_value, level)
    step = np.diff(time)
    start = time[:-1] + step * np.maximum(first_start, second_start)
    end = time[:-1] + step * np.minimum(first_end, second_end)
    start = np.maximum(start, after)
    return float(np.sum(np.clip(end - start, 0.0, None)))


def nocstart(table, vdd):
    """Time over which P1 and P2 are both above VDD/2 from RUN rising, and the phases seen."""
    time, half = table["time"], vdd / 2
    run = first(crossings(time, table["v(run)"], half, True), what="rising RUN")
    p1, p2 = table["v(p1)"], table["v(p2)"]
    p1_rises = crossings(time, p1, half, True)
    p2_rises = crossings(time, p2, half, True)
    p1_pulses, p2_pulses = int(np.sum(p1_rises >= run)), int(np.sum(p2_rises >= run))
    if p1_pulses < 2 or p2_pulses < 2:
        raise MeasureError(f"{p1_pulses} P1 and {p2_pulses} P2 pulses after RUN, two of each at least")
    return {
        "overlap_ns": both_high(time, p1, p2, half, run) * 1e9,
        "p1_pulses": p1_pulses,
        "p2_pulses": p2_pulses,
        "first_p2_us": (p2_rises[p2_rises >= run][0] - run) * 1e6,
    }


def stop(table, vdd, whole=0.8):
    """Figures of EN falling while CLK runs: cut pulses, the last pulse and the bias turn-off."""
    time, half = table["time"], vdd / 2
    ready = first(crossings(time, table["v(ready)"], half, True), what="rising READY")
    enable_off = first(crossings(time, table["v(en)"], half, False), ready, "falling EN")
    run_off = first(crossings(time, table["v(xdut.run)"], half, False), enable_off, "falling RUN")
    clock_rise = crossings(time, table["v(clk)"], half, True)
    clock_fall = crossings(time, table["v(clk)"], half, False)
    widths, cut, typical = pulses(clock_rise, clock_fall, ready, whole)
    late = time > run_off + 1e-6
    if not late.any():
        raise MeasureError("the record ends before RUN has been low for 1 us")
    return {
        "runt_pulses": cut,
        "last_pulse_pct": 100 * widths[-1] / typical if np.isfinite(widths[-1]) else np.inf,
        "run_off_us": (run_off - enable_off) * 1e6,
        "clk_after_v": float(np.max(table["v(clk)"][late])),
    }


def step_overshoot(edges, step_at, settle=0.3e-3, smooth=4, still=0.1):
    """Overshoot of the cycle frequency after a step at step_at, in % of the step.

    The levels are the mean frequencies over settle before the step and over settle at the end,
    and the cycle frequencies are averaged over smooth cycles to take out the sampling ripple.
    A loop that still moves before the step by more than a share (still) of the step fails.
    """
    before = mean_frequency(edges, step_at - settle, step_at)
    after = mean_frequency(edges, edges[-1] - settle, edges[-1])
    if before == after:
        raise MeasureError("the step did not move the frequency")
    settled_frequency(edges, step_at - settle, step_at, tolerance=still * abs(after / before - 1), least=4)
    later = edges[edges > step_at]
    if len(later) < smooth + 2:
        raise MeasureError("too few cycles after the step")
    averaged = smooth / (later[smooth:] - later[:-smooth])
    # Overshoot is how far the response passes the final level, towards the side the step went
    beyond = (averaged - after) / (after - before)
    return max(0.0, 100 * float(beyond.max()))


def loopstep(table, vdd, step_at=2.0e-3):
    edges = crossings(table["time"], table["v(xdut.ckv)"], vdd / 2, True)
    return {"overshoot_pct": step_overshoot(edges, step_at),
            "step_pct": 100 * (mean_frequency(edges, edges[-1] - 0.3e-3, edges[-1]) / mean_frequency(edges, step_at - 0.3e-3, step_at) - 1)}


def dip(table, vdd, floor=1.62, window=0.5e-3, tolerance=1e-3, band=2.0, least=8):
    """Figures of a supply dip with READY high: the clock's return, CLK while READY is low, the stop.

    Times after the dip count from VDD regaining its floor. A figure that the run gives no
    ground for (no CKV edge after the dip, no run of least cycles in band at the end, RUN still
    high after EN) is left out, not guessed.
    """
    time, half = table["time"], vdd / 2
    level = min(floor, 0.999 * vdd)
    enable_on = first(crossings(time, table["v(en)"], half, True), what="rising EN")
    enable_off = first(crossings(time, table["v(en)"], half, False), enable_on, "falling EN")
    ready = first(crossings(time, table["v(ready)"], half, True), enable_on, "rising READY")
    dip_start = first(crossings(time, table["v(vdda)"], level, False), ready, "VDD falling below its floor")
    dip_end = first(crossings(time, table["v(vdda)"], level, True), dip_start, "VDD regaining its floor")
    if dip_end >= enable_off:
        raise MeasureError("EN falls before VDD has regained its floor")

    loop_rise = crossings(time, table["v(xdut.ckv)"], half, True)
    settled = settled_frequency(loop_rise, dip_start - window, dip_start, tolerance)
    during = (time >= dip_start) & (time <= dip_end)
    figures = {"dip_v": float(np.min(table["v(vdda)"][during]))}

    # Clock's return
    back = loop_rise[(loop_rise > dip_end) & (loop_rise < enable_off)]
    figures["ckv_edges"] = len(back)
    if len(back):
        figures["ckv_back_us"] = (back[0] - dip_end) * 1e6
    if len(back) >= 2:
        errors = np.abs(cycle_errors_pct(back, settled))
        outside = np.flatnonzero(errors > band)
        if not len(outside):
            figures["relock_us"] = (back[1] - dip_end) * 1e6
        elif outside[-1] < len(errors) - least:
            figures["relock_us"] = (back[outside[-1] + 2] - dip_end) * 1e6

    # READY and CLK
    figures["ready_end"] = int(np.interp(enable_off - 1e-6, time, table["v(ready)"]) > half)
    clock_rise = crossings(time, table["v(clk)"], half, True)
    ready_high = np.interp(clock_rise, time, table["v(ready)"]) > half
    between = (clock_rise > enable_on) & (clock_rise < enable_off)
    figures["clk_ready_low"] = int(np.sum(between & ~ready_high))
    after = clock_rise[between & ready_high & (clock_rise > dip_end)]
    if len(after) >= 2:
        figures["clk_err_pct"] = float(np.max(np.abs(cycle_errors_pct(after, settled))))

    # Stop after EN falls
    run_off = crossings(time, table["v(xdut.run)"], half, False)
    run_off = run_off[run_off > enable_off]
    figures["run_stops"] = int(len(run_off) > 0)
    if len(run_off):
        figures["run_off_us"] = (run_off[0] - enable_off) * 1e6
    return figures


def restart(table, vdd, within=3e-3, window=0.5e-3, tolerance=1e-3):
    """Figures of EN dropped briefly and raised again: RUN's low time, CKV's and READY's return.

    Each drop is numbered in order. The frequency error compares the settled CKV frequency before
    the last drop with the one at the end of the record, and it is left out when READY did not
    rise again, as then the run gives no lock to read.
    """
    time, half = table["time"], vdd / 2
    enable_rise = crossings(time, table["v(en)"], half, True)
    enable_fall = crossings(time, table["v(en)"], half, False)
    if len(enable_rise) < 2 or len(enable_fall) < 1:
        raise MeasureError("EN is never raised again after a drop")
    run_rise = crossings(time, table["v(xdut.run)"], half, True)
    run_fall = crossings(time, table["v(xdut.run)"], half, False)
    loop_rise = crossings(time, table["v(xdut.ckv)"], half, True)
    ready_rise = crossings(time, table["v(ready)"], half, True)

    figures = {}
    for number, (drop, back) in enumerate(zip(enable_fall, enable_rise[1:]), start=1):
        if back <= drop:
            raise MeasureError(f"EN rises at {back:g} s before it falls at {drop:g} s")
        stopped = run_fall[(run_fall >= drop) & (run_fall < back)]
        figures[f"drop{number}_run_low_us"] = 0.0
        if len(stopped):
            figures[f"drop{number}_run_low_us"] = (first(run_rise, stopped[0], "rising RUN") - stopped[0]) * 1e6
        again = loop_rise[loop_rise > back]
        figures[f"drop{number}_ckv"] = int(len(again) > 0)
        if len(again):
            figures[f"drop{number}_ckv_us"] = (again[0] - back) * 1e6
        ready = ready_rise[(ready_rise > back) & (ready_rise <= back + within)]
        if back + within > time[-1] and not len(ready):
            raise MeasureError(f"the record ends before {within:g} s after EN rises at {back:g} s")
        figures[f"drop{number}_ready"] = int(len(ready) > 0)
        if len(ready):
            figures[f"drop{number}_ready_ms"] = (ready[0] - back) * 1e3

    # Frequency before the last drop and at the end
    last = enable_fall[len(enable_rise) - 2]
    if not np.any((ready_rise > enable_rise[-2]) & (ready_rise < last)):
        raise MeasureError("READY does not rise before the last drop of EN")
    if figures[f"drop{len(enable_rise) - 1}_ready"]:
        before = settled_frequency(loop_rise, last - window, last, tolerance)
        after = settled_frequency(loop_rise, time[-1] - window, time[-1], tolerance)
        figures["f_before_khz"] = before / 1e3
        figures["f_after_khz"] = after / 1e3
        figures["f_err_pct"] = 100 * (after / before - 1)
    return figures


def falselock(table, vdd, forced=50e-6, window=0.4e-3, tolerance=2e-4, band=5e-3, runaway=0.05):
    """Figures of the core loop released from VCTRL forced above its lock.

    The loop is back when its frequency over the last window is settled (halves within the
    tolerance) and below half the forced one. The bench stops a run whose VCTRL climbs by the
    runaway step above the forced level, and such a loop, or one that sticks or still moves, is
    not back. The return is timed to a band of 0.5 %, since the loose tolerances of the return
    scatter eight-cycle averages by some 0.04 %.
    """
    time, half = table["time"], vdd / 2
    release = first(crossings(time, table["v(force)"], half, False), what="release of VCTRL")
    loop_rise = crossings(time, table["v(ckv)"], half, True)
    top = mean_frequency(loop_rise, release - forced, release)
    level = average(time, table["v(vtop)"], release - forced, release)
    figures = {"f_forced_khz": top / 1e3, "v_forced_v": level}
    if table["v(xcore.vctrl)"][-1] > level + runaway:
        figures.update(back=0, ran_away=1, vctrl_end_v=table["v(xcore.vctrl)"][-1])
        return figures
    if time[-1] - release < 2 * window:
        raise MeasureError("the record ends too soon after VCTRL is released")
    end = mean_frequency(loop_rise, time[-1] - window, time[-1])
    figures.update(f_end_khz=end / 1e3, ran_away=0,
                   vctrl_end_v=average(time, table["v(xcore.vctrl)"], time[-1] - window, time[-1]),
                   vhold_end_v=average(time, table["v(xcore.vhold)"], time[-1] - window, time[-1]))
    try:
        settled_frequency(loop_rise, time[-1] - window, time[-1], tolerance)
    except MeasureError:
        figures["back"] = 0
        return figures
    figures["back"] = int(end < top / 2)
    if figures["back"]:
        figures["t_back_ms"] = cycle_settling(loop_rise, release, end, band) * 1e3
    return figures
    figures["back"] = int(end < top / 2)
    if figures["back"]:
        figures["t_back_ms"] = cycle_settling(loop_rise, release, end, band) * 1e3
    return figures
