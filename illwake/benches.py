# ------------------------------------------------------------------------------
# benches.py    command benches that sweep the locked loop
# ------------------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from . import loop, loopgain, measure, waves

TEMPERATURES = (0, 18, 35, 53, 70)
LINE_SUPPLIES = (1.62, 1.98)
DEFAULT_CODE = 28
KIT_RESISTORS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_resistors.spice"


def printed(text, names, what):
    """The values that a deck printed as "name = number"."""
    found = {}
    for name in names:
        match = re.search(rf"(?m)^{name}\s*=\s*(\S+)", text)
        if not match:
            raise measure.MeasureError(f"{what}: {name} was not printed")
        found[name] = float(match[1])
    return found


def line(setup):
    low, high = loop.locked_frequencies([dict(setup=setup, name=f"line_{volts}", code=DEFAULT_CODE,
                                              extra=f".param vdd={volts}") for volts in LINE_SUPPLIES])
    middle = (low + high) / 2
    return {"f_low_khz": low / 1e3, "f_high_khz": high / 1e3,
            "sens_pct_per_v": abs(100 * (high - low) / middle / (LINE_SUPPLIES[1] - LINE_SUPPLIES[0]))}


def xhigh_with_coefficients(temperature, text=None):
    """The kit's res_xhigh_po with its model-card tc1 and tc2 applied to body and heads at one temperature.

    ngspice drops tc1 and tc2 on a resistor whose value is an expression, so the copy
    multiplies each value by the coefficient's factor itself and gives its models none.
    """
    text = text if text is not None else KIT_RESISTORS.read_text()
    found = re.search(r"(?ms)^\.subckt\s+sky130_fd_pr__res_xhigh_po\s.*?^\.ends\s+sky130_fd_pr__res_xhigh_po", text)
    if not found:
        raise loop.RunError(f"{KIT_RESISTORS} holds no subcircuit sky130_fd_pr__res_xhigh_po")
    body = re.search(r"(?m)^\.model resbody r tc1 = \{(.*?)\} tc2 = (\S+) tnom = (\S+)", found[0])
    head = re.search(r"(?m)^\.model reshead r tc1 = (\S+) tc2 = (\S+) tnom = (\S+)", found[0])
    if not body or not head:
        raise loop.RunError("the kit's res_xhigh_po has no resbody or reshead card in the expected form")
    step = temperature - float(body[3])
    body_factor = f"(1 + ({body[1]})*({step}) + {body[2]}*({step})**2)"
    step = temperature - float(head[3])
    head_factor = f"(1 + {head[1]}*({step}) + {head[2]}*({step})**2)"
    copy = found[0]
    copy = re.sub(r"(?m)^(rend[12] \S+ \S+ reshead r = )\{rhead\}", rf"\1{{rhead*{head_factor}}}", copy)
    copy = re.sub(r"(?m)^(rbody t1 t2 resbody r = )\{rbody\*", rf"\1{{{body_factor}*rbody*", copy)
    copy = re.sub(r"(?m)^\.model resbody r .*$", ".model resbody r", copy)
    copy = re.sub(r"(?m)^\.model reshead r .*$", ".model reshead r", copy)
    if copy.count(body_factor) != 1 or copy.count(head_factor) != 2:
        raise loop.RunError("the kit's res_xhigh_po changed form: its body or heads were not found")
    return copy


# The copy takes another name, because ngspice keeps the first of two subcircuits
# of one name, and the copy's parameters need the kit's, which come after.
TC_COPY = "illwake_res_xhigh_po_tc"


def with_tc_copy(cells):
    """The cells with every res_xhigh_po, and each fixed-width variant of it, made the copy."""
    cells, fixed = re.subn(r"\bsky130_fd_pr__res_xhigh_po_(\d+)p(\d+)\b", rf"{TC_COPY} w=\1.\2", cells)
    cells, plain = re.subn(r"\bsky130_fd_pr__res_xhigh_po\b", TC_COPY, cells)
    if not fixed + plain:
        raise loop.RunError("the cells hold no res_xhigh_po to replace")
    return cells


def at_temperature(setup, temperature, coefficients=False):
    """The setup at one temperature, with the resistor copy if asked."""
    moved = replace(setup, temp=float(temperature), extra=f".temp {temperature}")
    if coefficients:
        netlist = setup.folder / f"cells_tc_{temperature}.spice"
        netlist.write_text(with_tc_copy(setup.netlist.read_text()))
        models = re.sub(r"(?m)^(\.subckt\s+|\.ends\s+)sky130_fd_pr__res_xhigh_po\b", rf"\g<1>{TC_COPY}",
                        xhigh_with_coefficients(temperature))
        moved = replace(moved, netlist=netlist, models=models)
    return moved


def drift(setup, coefficients=False):
    frequencies = loop.locked_frequencies([
        dict(setup=at_temperature(setup, temperature, coefficients),
             name=f"drift_{'tc_' if coefficients else ''}{temperature}", code=DEFAULT_CODE)
        for temperature in TEMPERATURES])
    figures = {f"f_{temperature}_khz": frequency / 1e3 for temperature, frequency in zip(TEMPERATURES, frequencies)}
    figures["tc_ppm"] = measure.box_tc_ppm(TEMPERATURES, frequencies)
    return figures


CODES = 64
PROBE_HZ = 1e3


def bank_deck(vdd, level=0.18):
    """scbank with P1 closed and VSC driven by a small AC source, stepping its code by alterparam.

    The run with P1 open gives what stays on VSC (C2 and the switch), so each code's switched
    capacitance is the difference.
    """
    units = " ".join(f"t{unit}" for unit in reversed(range(63)))
    lines = [".param code=0 closed=1", f"vdd vdd 0 {vdd}", f"vsc vsc 0 dc {level} ac 1",
             f"vp1 p1 0 {{closed*{vdd}}}", f"vp1b p1b 0 {{(1-closed)*{vdd}}}", "vp2 p2 0 0", f"vp2b p2b 0 {vdd}",
             "vps ps 0 0", f"vpsb psb 0 {vdd}"]
    lines += [f"vt{unit} t{unit} 0 {{code > {unit} ? {vdd} : 0}}" for unit in range(63)]
    lines += [f"xbank vsc vhold p1 p1b p2 p2b ps psb {units} vdd 0 scbank", ".control", "set numdgt=12",
              "alterparam closed=0", "reset", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
              f"let open = -imag(i(vsc))/(2*pi*{PROBE_HZ:g})", "print open", "alterparam closed=1",
              f"foreach code {' '.join(map(str, range(CODES)))}", "alterparam code = $code", "reset",
              f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}", f"let total = -imag(i(vsc))/(2*pi*{PROBE_HZ:g})", "echo code $code",
              "print total", "end", ".endc"]
    return "\n".join(lines)


def bank_capacitances(setup, name="bank", kept=False):
    """Switched capacitance of every code, in F, and with kept what stays on VSC with P1 open."""
    text = loop.run_text(setup, name, bank_deck(setup.vdd))
    opened = re.findall(r"(?m)^open = (\S+)", text)
    totals = re.findall(r"(?m)^total = (\S+)", text)
    codes = re.findall(r"(?m)^code (\d+)", text)
    if len(opened) != 1 or len(totals) != CODES or codes != [str(code) for code in range(CODES)]:
        raise measure.MeasureError(f"{name}: {len(totals)} of {CODES} codes and {len(opened)} open run were printed")
    found = [float(total) - float(opened[0]) for total in totals]
    if min(found) <= 0:
        raise measure.MeasureError(f"{name}: a code shows no switched capacitance")
    return (found, float(opened[0])) if kept else found


def steps_pct(capacitances):
    """Frequency step between adjacent codes, in %, which is the capacitance step since f is 1/C."""
    return [100 * (after / before - 1) for before, after in zip(capacitances, capacitances[1:])]


def trimrange(setup):
    steps = steps_pct(bank_capacitances(setup))
    low, middle, high = loop.locked_frequencies([
        dict(setup=setup, name="trimrange_63", code=63, record=loop.CORE_RECORD_SLOWEST),
        dict(setup=setup, name=f"trimrange_{DEFAULT_CODE}", code=DEFAULT_CODE),
        dict(setup=setup, name="trimrange_0", code=0)])
    return {"step_max_pct": measure.worst(steps), "step_min_pct": min(steps),
            "up_pct": 100 * (high / middle - 1), "down_pct": 100 * (1 - low / middle),
            "f0_khz": high / 1e3, "f28_khz": middle / 1e3, "f63_khz": low / 1e3}


F0 = 32768.0
VCO_CONTROL = "sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0"


# bmref starts from its kick when RUN rises, so RUN must rise after time zero
RUN_AFTER_START = "vrun run 0 pwl(0 0 1u 0 1.1u {vdd})"

BRANCH_STOP = 0.8e-3
BRANCH_WINDOW = 0.2e-3


def branch_deck(vdd, code, start, frequency=F0, stop=BRANCH_STOP):
    """The reference, the real noc and scbank at a fixed clock, with VSC free and held by C2.

    VSC starts at start and settles where ISC balances the bank's charge at this clock, and the
    held sample VHOLD is what the loop would compare with VREF.
    """
    period = 1 / frequency
    units = " ".join(f"t{unit}" for unit in reversed(range(63)))
    lines = [f"vdd vdd 0 {vdd}", "vrund rund 0 pwl(0 0 1u 0 1.1u {vdd})".format(vdd=vdd), "rrun rund run 10k",
             f"vck ckd 0 pulse({vdd} 0 2u 2n 2n {period / 2 - 2e-9:.9g} {period:.9g})",
             "xck ckd 0 0 vdd vdd ck sky130_fd_sc_hd__inv_1",
             "xbm vdd 0 run ir vsc ibota ibvco ibnoc bmref", "xr ir 0 rref",
             f"xlo ibota ibota 0 0 {VCO_CONTROL}", f"xlv ibvco ibvco 0 0 {VCO_CONTROL}",
             "xnoc ck run ibnoc p1 p1b p2 p2b ps psb vdd 0 noc",
             f"xbank vsc vhold p1 p1b p2 p2b ps psb {units} vdd 0 scbank", f".ic v(vsc)={start:.6g} v(vhold)={start:.6g}"]
    # the core's wire estimates
    lines += [f"cw_{node} {node} 0 {load}" for node, load in
              (("ck", "20f"), ("vsc", "20f"), ("vhold", "20f"), ("ir", "20f"), ("p1", "10f"), ("p1b", "10f"),
               ("p2", "10f"), ("p2b", "10f"), ("ps", "10f"), ("psb", "10f"))]
    lines += [f"vt{unit} t{unit} 0 {vdd if code > unit else 0}" for unit in range(63)]
    lines += [f".tran 100n {stop:g} 0 50n", ".control", "run", "set numdgt=12",
              f"meas tran vhold avg v(vhold) from={stop - BRANCH_WINDOW:g} to={stop:g}",
              f"meas tran vref avg v(ir) from={stop - BRANCH_WINDOW:g} to={stop:g}", ".endc"]
    return "\n".join(lines)


def branch_hold(setup, code, start, stop=BRANCH_STOP):
    """VHOLD and VREF of the switched branch clocked at f0 with the trim code given, in V."""
    text = loop.run_text(setup, f"branch_{code}", branch_deck(setup.vdd, code, start, stop=stop))
    hold, reference = printed(text, ("vhold", "vref"), f"branch at code {code}").values()
    if hold <= 0 or reference <= 0:
        raise measure.MeasureError(f"branch at code {code}: VHOLD = {hold:g} V, VREF = {reference:g} V")
    return hold, reference


def reference_deck(vdd, level=0.18):
    """bmref into rref and into a source that holds VSC near its locked level."""
    return "\n".join([f"vdd vdd 0 {vdd}", RUN_AFTER_START.format(vdd=vdd), f"vsc isc 0 {level}",
                       "xbm vdd 0 run ir isc ibota ibvco ibnoc bmref", "xr ir 0 rref",
                       "vso ibota dota 0", f"xlo dota dota 0 0 {VCO_CONTROL}",
                       "vsv ibvco dvco 0", f"xlv dvco dvco 0 0 {VCO_CONTROL}",
                       f"xln ibnoc ibnoc 0 0 {VCO_CONTROL}",
                       ".tran 1u 1.5m 0 5u", ".control", "run", "set numdgt=12",
                       "meas tran vref avg v(ir) from=1.2m to=1.5m", "meas tran isc avg i(vsc) from=1.2m to=1.5m",
                       "meas tran ibota avg i(vso) from=1.2m to=1.5m", "meas tran ibvco avg i(vsv) from=1.2m to=1.5m",
                       ".endc"])


def offset_deck(vdd, level=0.18, step=0.02e-3):
    """The ota with its output on a VCO control device, INP swept around INN."""
    return "\n".join([f"vdd vdd 0 {vdd}", f"vrun run 0 {vdd}", "vpre pre 0 0", f"vinn inn 0 {level}",
                       f"vinp inp 0 {level}", "iib vdd ib 5n", "iibv vdd ibvco 4n",
                       "xota inp inn out ib run pre 0 ibvco vdd 0 ota", f"xctl dctl out 0 0 {VCO_CONTROL}",
                       "vctl vdd dctl 0", "xrep rep rep 0 0 " + VCO_CONTROL, "irep vdd rep 4n",
                       ".control", "set numdgt=12",
                       f"dc vinp {level - 0.01} {level + 0.01} {step:g}",
                       "meas dc vin find v(inp) when v(out)=v(rep)", ".endc"])


def predict(capacitances, hold, reference, offset, calibrated=DEFAULT_CODE, frequency=F0):
    """Frequency of every code, in Hz.

    At lock the held sample equals VREF + Vos. The branch run gives VHOLD at f0 for one code, and
    VHOLD goes as 1/(f * C_sw), so f = f0 * VHOLD / (VREF + Vos) there, and other codes scale by
    their switched capacitance.
    """
    locked = frequency * hold / (reference + offset)
    return [locked * capacitances[calibrated] / capacitance for capacitance in capacitances]


def nearest(frequencies, target=F0):
    return min(range(len(frequencies)), key=lambda code: abs(frequencies[code] / target - 1))


def block_figures(setup, offset_step=0.02e-3):
    """VREF and ISC of the reference, R at its current and the ota's offset at VREF."""
    reference = printed(loop.run_text(setup, "reference", reference_deck(setup.vdd)),
                        ("vref", "isc", "ibota", "ibvco"), "reference")
    vref, isc = reference["vref"], reference["isc"]
    resistance_text = loop.run_text(setup, "resistor", "\n".join(["ir 0 ir 35n", "xr ir 0 rref", ".control", "op",
                                                                 "print v(ir)", ".endc"]))
    resistance = float(re.search(r"(?m)^v\(ir\) = (\S+)", resistance_text)[1]) / 35e-9
    current = vref / resistance
    offset_text = loop.run_text(setup, "offset", offset_deck(setup.vdd, vref, offset_step))
    found = re.search(r"(?m)^vin\s*=\s*(\S+)", offset_text)
    if not found:
        raise measure.MeasureError("the ota never reached the control level in its offset sweep")
    if isc <= 0 or current <= 0:
        raise measure.MeasureError(f"the reference gave ISC = {isc:g} A and IR = {current:g} A")
    return {"vref": vref, "ratio": isc / current, "resistance": resistance, "offset": float(found[1]) - vref,
            "ibota": reference["ibota"], "ibvco": reference["ibvco"]}


def predicted_frequencies(setup, figures, capacitances, code=DEFAULT_CODE, branch_stop=BRANCH_STOP):
    """Every code's frequency, calibrated by a branch run at the code given."""
    start = figures["vref"] + figures["offset"]
    hold, reference = branch_hold(setup, code, start, branch_stop)
    return predict(capacitances, hold, reference, figures["offset"], code), hold


def trim(setup):
    figures = block_figures(setup)
    capacitances = bank_capacitances(setup)
    predicted, _ = predicted_frequencies(setup, figures, capacitances)
    code = nearest(predicted)
    if code != DEFAULT_CODE:
        predicted, _ = predicted_frequencies(setup, figures, capacitances, code)
        code = nearest(predicted)
    codes = [neighbour for neighbour in (code - 1, code, code + 1) if 0 <= neighbour < CODES]
    locked = dict(zip(codes, loop.locked_frequencies([dict(setup=setup, name=f"trim_{neighbour}", code=neighbour)
                                                       for neighbour in codes])))
    best = nearest([locked.get(neighbour, math.inf) for neighbour in range(CODES)])
    return {"code": code, "err_pct": abs(100 * (locked[code] / F0 - 1)), "best": int(best == code),
            "f_khz": locked[code] / 1e3, "predicted_khz": predicted[code] / 1e3,
            "prediction_err_pct": 100 * (predicted[code] / locked[code] - 1),
            "ratio": figures["ratio"], "resistance_mohm": figures["resistance"] / 1e6,
            "offset_mv": figures["offset"] * 1e3, "vref_mv": figures["vref"] * 1e3}


# The spread row allows a sigma of 3 %, so each sample takes a coarser offset sweep and
# a shorter branch run than trim, whose row allows 0.05 %.
SPREAD_OFFSET_STEP = 0.1e-3
SPREAD_BRANCH_STOP = 0.5e-3


def spread(setup):
    """Untrimmed frequency of one mismatch sample, from its block benches."""
    figures = block_figures(setup, SPREAD_OFFSET_STEP)
    capacitances = bank_capacitances(setup)
    predicted, hold = predicted_frequencies(setup, figures, capacitances, branch_stop=SPREAD_BRANCH_STOP)
    return {"f_khz": predicted[DEFAULT_CODE] / 1e3, "ratio": figures["ratio"], "offset_mv": figures["offset"] * 1e3,
            "resistance_mohm": figures["resistance"] / 1e6, "c28_pf": capacitances[DEFAULT_CODE] * 1e12,
            "hold_mv": hold * 1e3}


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def ota_ac_deck(vdd, vref, ibota, ibvco):
    """The ota biased by the reference's currents, OUT held at the replica level, with INP or OUT driven."""
    return "\n".join([
        ".param drive_in=1 drive_out=0", f"vdd vdd 0 {vdd}", f"vrun run 0 {vdd}", "vpre pre 0 0",
        f"iib vdd ib {ibota:.6g}", f"iibv vdd ibvco {ibvco:.6g}", f"vinn inn 0 {vref:.6g}",
        f"vinp inp 0 dc {vref:.6g} ac {{drive_in}}", "xota inp inn out ib run pre 0 ibvco vdd 0 ota",
        "vout out hold dc 0 ac {drive_out}", "ehold hold 0 ibvco 0 1",
        # the VCO's six control gates hang on OUT
        *(f"xgate{index} gd{index} out 0 0 {VCO_CONTROL}" for index in range(6)),
        *(f"vgd{index} gd{index} 0 {vdd / 2:.4g}" for index in range(6)),
        ".control", "set numdgt=12", "ac dec 20 10 100k",
        "let gm_real = real(i(vout))", "let gm_imag = imag(i(vout))",
        "let cin = -imag(i(vinp))/(2*pi*frequency)",
        "set wr_singlescale", "set wr_vecnames", "wrdata ota_ac.txt gm_real gm_imag cin",
        "alterparam drive_in=0", "alterparam drive_out=1", "reset", "ac lin 1 1k 1k",
        "let cout = -imag(i(vout))/(2*pi*1k)", "print cout", ".endc"])


def vco_gain_deck(vdd, current):
    """The vco on a replica of its control device fed at two currents; the second run is 10 % higher."""
    return "\n".join([
        f".param current={current:.6g}", f"vdd vdd 0 {vdd}", "vrun run 0 pwl(0 0 20u 0 20.1u {vdd})",
        f"iset vdd vctrl {{current}}", f"xrep vctrl vctrl 0 0 {VCO_CONTROL}", "xvco vctrl run ckv vdd 0 vco",
        "xckb ckv 0 0 vdd vdd ckb sky130_fd_sc_hd__clkbuf_1", ".tran 100n 0.8m 0 50n", ".control", "set numdgt=12",
        "run", f"meas tran ta when v(ckv)={vdd / 2:.4g} rise=1 td=0.5m",
        f"meas tran tb when v(ckv)={vdd / 2:.4g} rise=7 td=0.5m", "meas tran v_low avg v(vctrl) from=0.5m to=0.8m",
        "let f_low = 6/(tb - ta)", "print f_low", "alterparam current=" + f"{1.1 * current:.6g}", "reset", "run",
        f"meas tran tc when v(ckv)={vdd / 2:.4g} rise=1 td=0.5m",
        f"meas tran td when v(ckv)={vdd / 2:.4g} rise=7 td=0.5m", "meas tran v_high avg v(vctrl) from=0.5m to=0.8m",
        "let f_high = 6/(td - tc)", "print f_high", ".endc"])


def hold_deck(vdd):
    """scbank with every switch open and VHOLD driven by a small AC source."""
    units = " ".join("0" for _ in range(63))
    return "\n".join([f"vdd vdd 0 {vdd}", "vhold vhold 0 dc 0.18 ac 1", "vsc vsc 0 0.18",
                       f"xbank vsc vhold 0 {vdd} 0 {vdd} 0 {vdd} {units} vdd 0 scbank", ".control",
                       "set numdgt=12", "ac lin 1 1k 1k", "let chold = -imag(i(vhold))/(2*pi*1k)", "print chold",
                       ".endc"])


def loop_margin(setup, figures, capacitances, frequency=F0):
    """Crossover and phase margin of the sampled loop from its block figures, with the ota's own lag."""
    text = loop.run_text(setup, "ota_ac", ota_ac_deck(setup.vdd, figures["vref"], figures["ibota"], figures["ibvco"]))
    output = printed(text, ("cout",), "ota output")["cout"]
    ac = waves.read(setup.folder / "ota_ac.txt", ["gm_real", "gm_imag", "cin"])
    transconductance = ac["gm_real"] + 1j * ac["gm_imag"]
    vco = printed(loop.run_text(setup, "vco_gain", vco_gain_deck(setup.vdd, figures["ibvco"])),
                  ("f_low", "f_high", "v_low", "v_high"), "vco gain")
    if vco["v_high"] <= vco["v_low"] or vco["f_high"] <= vco["f_low"]:
        raise measure.MeasureError(f"vco gain: a higher current gave {vco}")
    relative_gain = math.log(vco["f_high"] / vco["f_low"]) / (vco["v_high"] - vco["v_low"])
    hold = printed(loop.run_text(setup, "hold", hold_deck(setup.vdd)), ("chold",), "hold")["chold"]
    switched, kept = capacitances[DEFAULT_CODE], figures["open"]
    held = hold + float(np.interp(1e3, ac["time"], ac["cin"]))
    gm = abs(transconductance[0])
    constant = loopgain.constant(gm, output, relative_gain * frequency, figures["vref"], frequency)
    # PS joins the hold node to VSC until they are equal, so the two keep one memory
    # of the charge on C2 and the hold node, shared with C_sw each cycle
    branch = (kept + held) / (kept + held + switched)
    crossing, margin = loopgain.margin(constant, branch)
    lag = np.degrees(np.interp(crossing * frequency, ac["time"], np.unwrap(np.angle(transconductance)))
                     - np.angle(transconductance[0]))
    return {"gm_ns": gm * 1e9, "cout_pf": output * 1e12, "kvco_pct_per_mv": relative_gain / 10,
            "branch_share": branch, "loop_k": constant, "f_cross_hz": crossing * frequency,
            "ota_lag_deg": lag, "pm_deg": margin + lag}


def loopgain_bench(setup):
    figures = block_figures(setup)
    capacitances, kept = bank_capacitances(setup, kept=True)
    figures["open"] = kept
    return loop_margin(setup, figures, capacitances)


COMMANDS = {"spread": spread, "trim": trim, "trimrange": trimrange, "line": line, "drift": drift, "drift_tc": lambda setup: drift(setup, True),
            "loopgain": loopgain_bench}


def main(argv):
    if len(argv) != 1 or argv[0] not in COMMANDS:
        sys.exit(f"usage: python3 -m illwake.benches {{{','.join(COMMANDS)}}}")
    try:
        figures = COMMANDS[argv[0]](loop.Setup.from_environment())
    except (loop.RunError, measure.MeasureError, OSError) as error:
        sys.exit(f"{argv[0]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])
