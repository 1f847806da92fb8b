# ------------------------------------------------------------------------------
# loop.py    locked-loop runs for the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import measure, waves

ROOT = Path(__file__).resolve().parent.parent
ERRORS = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|Too (few|many) parameters", re.M)


class RunError(Exception):
    """An ngspice run that failed or wrote no table."""


def inline(path):
    """The file's text with the project's own .include files read in, as signoff reads a deck."""
    path = Path(path)
    lines = []
    for line in path.read_text().split("\n"):
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not match[1].startswith("/"):
            lines.append(inline(path.parent / match[1]))
        else:
            lines.append(line)
    return "\n".join(lines)


@dataclass
class Setup:
    """Where a command bench runs, from the variables that signoff sets."""

    folder: Path
    header: Path
    netlist: Path
    vdd: float
    temp: float
    environment: dict = field(default_factory=dict)
    models: str = ""
    extra: str = ""

    @classmethod
    def from_environment(cls):
        try:
            return cls(Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]), dict(os.environ))
        except (KeyError, ValueError) as error:
            raise RunError(f"signoff's variables are not all set: {error}") from None


def _head(setup, name, before):
    """The title, the header, the setup's models, cells and lines that every deck starts with."""
    return [f"* {name}", before, f".include {setup.header}", setup.models, f".include {setup.netlist}", setup.extra]


def run_text(setup, name, body, before="", minutes=60):
    """Run a deck whose .control section prints what is wanted; return ngspice's output."""
    deck = setup.folder / f"{name}.sp"
    deck.write_text("\n".join([*_head(setup, name, before), body, ".end", ""]))
    return _ngspice(setup, deck, name, minutes)


def _ngspice(setup, deck, name, minutes):
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=setup.environment or None)
    except subprocess.TimeoutExpired:
        raise RunError(f"{deck} ran out of time") from None
    log = setup.folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode or ERRORS.search(done.stdout + done.stderr):
        found = ERRORS.search(done.stdout + done.stderr)
        raise RunError(f"{deck}: ngspice failed ({found[0] if found else f'exit {done.returncode}'}); see {log}")
    return done.stdout


def simulate(setup, name, body, signals, before="", minutes=60, run=("run",)):
    """Run one deck made of the header, the setup's models, cells and lines, and the body; return its table."""
    deck = setup.folder / f"{name}.sp"
    table = setup.folder / f"{name}.txt"
    table.unlink(missing_ok=True)
    deck.write_text("\n".join([
        *_head(setup, name, before), body,
        ".control", *run, "rusage time", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
        f"wrdata {table.name} {' '.join(signals)}", ".endc", ".end", ""]))
    _ngspice(setup, deck, name, minutes)
    return waves.read(table, signals)


# A core run is read over a window that opens once the loop has settled from the preset,
# and the window's halves must agree to 0.02 %. Near the default code every 0.125 ms window
# from 1.375 ms on sat within 0.010 % of the settled frequency in 26 runs of a sign-off run,
# while at code 63, the slowest, the loop still rang by 0.03 % at 1.5 ms. The
# charge tolerance sets the simulator's own error: at its default of 1e-14 C, 0.125 ms
# windows of a settled run scatter by 0.03 %, and at 1e-15 C by 0.002 % (design notes, loop).
CORE_RECORD = (1.375e-3, 1.75e-3)
CORE_RECORD_SLOWEST = (1.5e-3, 2.5e-3)

# The loop settles from the preset at reltol 1e-3 and the default chgtol, where 1 ms costs a
# quarter as much, and 0.5 ms before the record opens it returns to the header's reltol with
# chgtol 1e-15. In three runs the settled frequency moved by 0.0013 % or less against runs held
# tight throughout (design notes, loop).
SETTLE_OPTIONS = "reltol=1e-3 chgtol=1e-14"
RECORD_CHGTOL = "chgtol=1e-15"
TIGHT_BEFORE_RECORD = 0.5e-3


def core_deck(code, stop, extra=""):
    """The analog core alone from the preset, with the trim code given."""
    return "\n".join([f".option trtol=1 {SETTLE_OPTIONS}", f".param code={code}", ".param t_on=20u", ".param t_pre=0.5m",
                      inline(ROOT / "benches/core.inc"), extra, f".tran 100n {stop:g} 0 200n", ".save v(ckv) i(vdda)"])


def record_options(header):
    """The header's reltol and the record's charge tolerance, as an option line's settings."""
    found = re.search(r"^\.option\b.*?\b(reltol=\S+)", Path(header).read_text(), re.M | re.I)
    if not found:
        raise RunError(f"{header} sets no reltol")
    return f"{found[1]} {RECORD_CHGTOL}"


def tightened_run(at, options):
    """Control lines that run to the time given, set the options and run on."""
    return (f"stop when time > {at:g}", "run", "delete all", f"option {options}", "resume")


# Core runs of one bench share the machine with every other bench of the sign-off run,
# so each may take several times its own CPU time.
CORE_MINUTES = 180


def locked_frequency(setup, name, code, before="", extra="", record=CORE_RECORD):
    """Settled CKV frequency of the core from the preset, read over the window record, in Hz."""
    settled, stop = record
    table = simulate(setup, name, core_deck(code, stop, extra), ["v(ckv)", "i(vdda)"], before, CORE_MINUTES,
                     tightened_run(settled - TIGHT_BEFORE_RECORD, record_options(setup.header)))
    edges = measure.crossings(table["time"], table["v(ckv)"], setup.vdd / 2, True)
    return measure.settled_frequency(edges, settled, stop)


def locked_frequencies(runs):
    """locked_frequency of each run, a dict of its arguments, all at once and in order.

    A bench's core runs go in parallel because the sign-off starts them late in its run,
    and one after another they would outlast every other bench.
    """
    with ThreadPoolExecutor(max_workers=max(1, len(runs))) as pool:
        futures = [pool.submit(locked_frequency, **run) for run in runs]
        return [future.result() for future in futures]
