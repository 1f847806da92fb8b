# ------------------------------------------------------------------------------
# test_sequencer.py    sequencer counts against analog CKV edges
# ------------------------------------------------------------------------------

import re
import subprocess

import numpy as np
import pytest

from illwake import measure, waves
from illwake.loop import ROOT

VDD = 1.8
PERIOD = 30.5e-6
EN_AT = 10e-6


def parameter(name):
    found = re.search(rf"parameter int {name}\s*=\s*(\d+)", (ROOT / "rtl/illwake_seq.sv").read_text())
    assert found, f"rtl/illwake_seq.sv sets no {name}"
    return int(found[1])


def bridge_models():
    """The macro's own bridge cards, so that the test counts through the thresholds in use."""
    text = (ROOT / "spice/illwake.spice").read_text()
    models = re.findall(r"(?m)^\.model illwake_(?:in|out) .*$", text)
    assert len(models) == 2, "spice/illwake.spice has no illwake_in and illwake_out bridge cards"
    return "\n".join(models)


def run(folder, edge, por_pulse=False, en_at=EN_AT):
    """The co-simulated sequencer alone, clocked by a CKV source whose edges take the time given."""
    image = ROOT / "build/seq/illwake_seq.vvp"
    assert image.is_file(), "build/seq/illwake_seq.vvp is missing: run make seq"
    (folder / "illwake_seq.vvp").symlink_to(image)
    units = " ".join(f"dt{unit}" for unit in reversed(range(63)))
    wires = " ".join(f"t{unit}" for unit in reversed(range(63)))
    por = f"pwl(0 0 1u {VDD} 5u {VDD} 5.1u 0)" if por_pulse else "0"
    deck = f"""* sequencer count
.param vdd={VDD}
vpor por 0 {por}
ven en 0 pwl(0 0 {en_at} 0 {en_at + 100e-9} {VDD})
vckv ckv 0 pulse(0 {VDD} 3u {edge} {edge} {PERIOD / 2 - edge} {PERIOD})
{chr(10).join(f"vt{bit} trim{bit} 0 {VDD if (28 >> bit) & 1 else 0}" for bit in range(6))}
ain [por en ckv trim5 trim4 trim3 trim2 trim1 trim0] [dpor den dckv dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] illwake_in
aseq [dpor den dckv dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0] [{units} drun dpre dlock dgate dready] illwake_seq_model
aout [{units} drun dpre dlock dgate dready] [{wires} run pre lock gate ready] illwake_out
.model illwake_seq_model d_cosim simulation="ivlng" sim_args=["./illwake_seq.vvp"]
{bridge_models()}
.tran 100n 3.5m 0 1u
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata count.txt v(ckv) v(run) v(pre) v(lock) v(ready) v(t27) v(t28)
.endc
.end
"""
    (folder / "count.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "count.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return waves.read(folder / "count.txt", ["v(ckv)", "v(run)", "v(pre)", "v(lock)", "v(ready)"])


@pytest.mark.parametrize("edge", [1e-9, 300e-9])
def test_counts_every_ckv_edge_once(tmp_path, edge):
    table = run(tmp_path, edge)
    time, half = table["time"], VDD / 2
    clock = measure.crossings(time, table["v(ckv)"], half, True)
    enable = EN_AT + 50e-9
    pre_off = measure.first(measure.crossings(time, table["v(pre)"], half, False), enable, "falling PRE")
    lock_on = measure.first(measure.crossings(time, table["v(lock)"], half, True), enable, "rising LOCK")
    lock_off = measure.first(measure.crossings(time, table["v(lock)"], half, False), enable, "falling LOCK")
    ready = measure.first(measure.crossings(time, table["v(ready)"], half, True), enable, "rising READY")

    # Two edges release the synchroniser, then each edge counts once
    assert np.sum((clock > enable) & (clock < pre_off)) == parameter("PRESET_CYCLES") + 2
    assert np.sum((clock > enable) & (clock < ready)) == parameter("READY_CYCLES") + 2

    # LOCK holds the last cycles of PRE and falls with it
    assert np.sum((clock > lock_on) & (clock < pre_off)) == parameter("LOCK_CYCLES")
    assert abs(lock_off - pre_off) < 1e-6

    # READY comes in a CKV low phase, which opens the clock gate without a cut pulse
    assert np.interp(ready, time, table["v(ckv)"]) < half


def test_trim_decode_and_run(tmp_path):
    table = run(tmp_path, 1e-9)
    late = table["time"] > EN_AT + 1e-6
    assert np.all(table["v(t27)"][late] > 0.9 * VDD) and np.all(table["v(t28)"][late] < 0.1 * VDD)
    assert table["v(run)"][late].min() > 0.9 * VDD


def test_power_on_reset_holds_run_low(tmp_path):
    table = run(tmp_path, 1e-9, por_pulse=True, en_at=0.5e-6)
    time = table["time"]
    assert table["v(run)"][(time > 2e-6) & (time < 4.5e-6)].max() < 0.1 * VDD
    assert table["v(run)"][time > 6e-6].min() > 0.9 * VDD
