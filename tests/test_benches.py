# ------------------------------------------------------------------------------
# test_benches.py    resistor stand-in and bench helpers
# ------------------------------------------------------------------------------

import re
from dataclasses import replace

import pytest

from illwake import benches, loop

KIT_LIKE = """\
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ rhead = {rhead0}
+ rbody = {rbody0}
rend1 r0 t1 reshead r = {rhead}
rend2 t2 r1 reshead r = {rhead}
rbody t1 t2 resbody r = {rbody*(1-bp2)}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""


def factor(copy, pattern, sheet=2000.0):
    expression = re.search(pattern, copy)[1].replace("sw_sky130_fd_pr__res_xhigh_po_rs", str(sheet))
    return eval(expression)


@pytest.mark.parametrize("temperature, expected", [(25, 1.0), (70, 1 - 2.47e-3 * 45 + 2.7e-6 * 45 ** 2),
                                                   (0, 1 + 2.47e-3 * 25 + 2.7e-6 * 25 ** 2)])
def test_body_factor_known_answer(temperature, expected):
    copy = benches.xhigh_with_coefficients(temperature, KIT_LIKE)
    assert factor(copy, r"resbody r = \{(.*?)\*rbody\*") == pytest.approx(expected, rel=1e-9)


def test_cold_body_is_higher_than_hot():
    cold = factor(benches.xhigh_with_coefficients(0, KIT_LIKE), r"resbody r = \{(.*?)\*rbody\*")
    hot = factor(benches.xhigh_with_coefficients(70, KIT_LIKE), r"resbody r = \{(.*?)\*rbody\*")
    assert cold > 1 > hot


def test_heads_scaled_and_cards_flat():
    copy = benches.xhigh_with_coefficients(70, KIT_LIKE)
    assert copy.count("{rhead*(1 + -4.3e-4*(45.0)") == 2
    assert re.search(r"(?m)^\.model resbody r$", copy) and re.search(r"(?m)^\.model reshead r$", copy)
    assert "tc1" not in copy


def test_changed_kit_form_fails():
    with pytest.raises(loop.RunError):
        benches.xhigh_with_coefficients(27, KIT_LIKE.replace("sky130_fd_pr__res_xhigh_po", "other"))
    with pytest.raises(loop.RunError):
        benches.xhigh_with_coefficients(27, KIT_LIKE.replace(".model resbody r tc1", ".model resbody r2 tc1"))


def test_inline_reads_relative_includes(tmp_path):
    (tmp_path / "inner.spice").write_text("r1 a b 1k\n")
    (tmp_path / "outer.spice").write_text("* top\n.include inner.spice\n.include /abs/kit.lib\n")
    text = loop.inline(tmp_path / "outer.spice")
    assert "r1 a b 1k" in text and ".include /abs/kit.lib" in text


def test_prediction_known_answer_and_offset_sign():
    # VHOLD 2 % above VREF at f0 means the loop locks 2 % above f0
    capacitances = [5e-12, 6e-12]
    base = benches.predict(capacitances, 0.1836, 0.18, 0.0, calibrated=1)
    assert base[1] == pytest.approx(1.02 * benches.F0, rel=1e-12)
    assert base[0] == pytest.approx(1.02 * benches.F0 * 6 / 5, rel=1e-12)
    high = benches.predict(capacitances, 0.1836, 0.18, 1.8e-3, calibrated=1)
    assert high[1] == pytest.approx(base[1] / 1.01, rel=1e-12)
    assert benches.predict(capacitances, 0.1836, 0.18, 0.0, calibrated=0)[1] == pytest.approx(1.02 * benches.F0 * 5 / 6, rel=1e-12)


@pytest.mark.parametrize("frequencies, code", [([33000.0, 32800.0, 32600.0], 1), ([32600.0, 32800.0, 33000.0], 1),
                                               ([32760.0, 40000.0, 30000.0], 0), ([30000.0, 40000.0, 32770.0], 2)])
def test_nearest_code_in_either_order(frequencies, code):
    assert benches.nearest(frequencies) == code


def test_steps_known_answer():
    capacitances = [5e-12 * 1.0068 ** code for code in range(4)]
    assert benches.steps_pct(capacitances) == pytest.approx([0.68, 0.68, 0.68], rel=1e-9)
    assert benches.steps_pct(capacitances[::-1])[0] == pytest.approx(100 * (1 / 1.0068 - 1), rel=1e-9)


def test_tc_copy_replaces_fixed_width_and_plain_resistors():
    cells = "xa a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=297.5\nxb a b 0 sky130_fd_pr__res_xhigh_po w=2 l=5\nxc a b 0 sky130_fd_pr__res_high_po_1p41 l=9\n"
    copied = benches.with_tc_copy(cells)
    assert f"{benches.TC_COPY} w=1.41 l=297.5" in copied
    assert f"{benches.TC_COPY} w=2 l=5" in copied
    assert "sky130_fd_pr__res_high_po_1p41" in copied


def test_tc_copy_without_a_resistor_fails():
    with pytest.raises(loop.RunError):
        benches.with_tc_copy("xc a b 0 sky130_fd_pr__res_high_po_1p41 l=9\n")


def setup_in(folder, cells):
    netlist = folder / "cells.spice"
    netlist.write_text(cells)
    return loop.Setup(folder, folder / "header.spice", netlist, 1.8, 27.0)


def test_temperature_setup_keeps_the_kit_netlist(tmp_path):
    at = benches.at_temperature(setup_in(tmp_path, "xa a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=9\n"), 70)
    assert at.temp == 70 and at.extra == ".temp 70"
    assert at.netlist == tmp_path / "cells.spice" and at.models == ""


def test_temperature_setup_with_copy_uses_its_netlist_and_models(tmp_path):
    at = benches.at_temperature(setup_in(tmp_path, "xa a b 0 sky130_fd_pr__res_xhigh_po_1p41 l=9\n"), 0, True)
    assert benches.TC_COPY in at.netlist.read_text()
    assert at.netlist == tmp_path / "cells_tc_0.spice"
    assert re.search(rf"(?m)^\.subckt\s+{benches.TC_COPY}\b", at.models)
    assert "sky130_fd_pr__res_xhigh_po" not in re.findall(r"(?m)^\.subckt\s+(\S+)", at.models)


def test_decks_carry_the_setup_models_and_lines(tmp_path, monkeypatch):
    setup = replace(setup_in(tmp_path, ""), models="* copied models", extra=".temp 53")
    monkeypatch.setattr(loop, "_ngspice", lambda setup, deck, name, minutes: "")
    loop.run_text(setup, "probe", "* body")
    lines = (tmp_path / "probe.sp").read_text().split("\n")
    header, models, cells, extra, body = (lines.index(line) for line in (
        f".include {setup.header}", "* copied models", f".include {setup.netlist}", ".temp 53", "* body"))
    assert header < models < cells < extra < body


def test_parallel_runs_keep_their_order_and_fail_together(monkeypatch):
    import time

    def fake(setup, name, code, **_):
        time.sleep(0.05 * (3 - code))
        if name == "bad":
            raise loop.RunError("bad run")
        return 1000.0 * code

    monkeypatch.setattr(loop, "locked_frequency", fake)
    assert loop.locked_frequencies([dict(setup=None, name=f"run{code}", code=code) for code in (0, 1, 2)]) == [0, 1000, 2000]
    with pytest.raises(loop.RunError):
        loop.locked_frequencies([dict(setup=None, name="good", code=2), dict(setup=None, name="bad", code=1)])


@pytest.mark.parametrize("record, switch", [(loop.CORE_RECORD, "0.000875"), (loop.CORE_RECORD_SLOWEST, "0.001")])
def test_core_runs_tighten_half_a_millisecond_before_the_record(tmp_path, monkeypatch, record, switch):
    setup = setup_in(tmp_path, "")
    setup.header.write_text(".param vdd=1.8\n.option seed=1 method=gear klu reltol=2e-5\n")
    seen = {}

    def fake(setup, name, body, signals, before, minutes, run):
        seen.update(body=body, run=run)
        raise loop.RunError("no simulator here")

    monkeypatch.setattr(loop, "simulate", fake)
    with pytest.raises(loop.RunError):
        loop.locked_frequency(setup, "probe", 28, record=record)
    assert ".option trtol=1 reltol=1e-3 chgtol=1e-14" in seen["body"].split("\n")
    assert seen["run"] == (f"stop when time > {switch}", "run", "delete all", "option reltol=2e-5 chgtol=1e-15", "resume")


@pytest.mark.parametrize("header", [".option seed=1 method=gear klu\n", "* .option reltol=1e-4\n", ""])
def test_a_header_without_reltol_fails(tmp_path, header):
    (tmp_path / "header.spice").write_text(header)
    with pytest.raises(loop.RunError):
        loop.record_options(tmp_path / "header.spice")
