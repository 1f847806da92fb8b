# ------------------------------------------------------------------------------
# post.py    figures of a bench run, printed for sign-off
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from . import measure, waves

SIGNALS = {"wake": ["v(en)", "v(clk)", "v(ready)", "i(vdda)", "v(xdut.ckv)", "v(xdut.pre)"], "loopstep": ["v(xdut.ckv)"],
           "stop": ["v(en)", "v(clk)", "v(ready)", "v(xdut.run)"],
           "ramp": ["v(vdda)", "v(en)", "v(clk)", "v(ready)", "v(xdut.por)"],
           "dip": ["v(vdda)", "v(en)", "v(clk)", "v(ready)", "v(xdut.ckv)", "v(xdut.run)"],
           "restart": ["v(en)", "v(clk)", "v(ready)", "v(xdut.ckv)", "v(xdut.run)"],
           "falselock": ["v(ckv)", "v(force)", "v(xcore.vctrl)", "v(xcore.vhold)", "v(vtop)"],
           "nocstart": ["v(run)", "v(p1)", "v(p2)"],
           "bmstart": ["v(run)", "i(vir)", "i(visc)", "i(vibota)", "i(vibvco)", "i(vibnoc)", "i(vdd)"]}


def main(argv):
    if len(argv) != 1 or argv[0] not in SIGNALS:
        sys.exit(f"usage: python3 -m illwake.post {{{','.join(SIGNALS)}}}")
    bench = argv[0]
    try:
        folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        sys.exit(f"post {bench}: SIGNOFF_DIR and SIGNOFF_VDD must be set ({error})")
    try:
        table = waves.read(folder / f"{bench}.txt", SIGNALS[bench])
        figures = getattr(measure, bench)(table, vdd)
    except (waves.WaveError, measure.MeasureError) as error:
        sys.exit(f"post {bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])
