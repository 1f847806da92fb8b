# ------------------------------------------------------------------------------
# test_loopgain.py    known answers of the sampled loop gain
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from illwake import loopgain


def test_integrator_with_one_cycle_delay():
    # |k / (z - 1)| = k / (2 sin(theta / 2)), whose phase is -90 degrees - theta / 2
    crossing, margin = loopgain.margin(0.2)
    theta = 2 * np.arcsin(0.1)
    assert crossing == pytest.approx(theta / (2 * np.pi), rel=1e-4)
    assert margin == pytest.approx(90 - np.degrees(theta) / 2, abs=1e-3)


def test_constant_known_answer():
    # 17 nS, 10.4 pF, 2.68 %/mV of 32.8 kHz and 0.18 V give a quarter of the error back each cycle
    k = loopgain.constant(17e-9, 10.4e-12, 26.8 * 32.8e3, 0.18, 32.8e3)
    assert k == pytest.approx(0.240, abs=0.001)


@pytest.mark.parametrize("branch, hold", [(0.3, 0.2), (0.2, 0.3)])
def test_memories_cost_phase_the_same_in_either_place(branch, hold):
    crossing, margin = loopgain.margin(0.25, branch, hold)
    _, plain = loopgain.margin(0.25)
    assert margin < plain - 5
    assert loopgain.margin(0.25, hold, branch) == pytest.approx((crossing, margin), rel=1e-9)


def test_large_memory_takes_the_margin_below_zero_not_above_180():
    _, margin = loopgain.margin(0.5, 0.97, 0.9)
    assert -40 < margin < 0


def test_no_loop_fails():
    with pytest.raises(loopgain.LoopError):
        loopgain.margin(0.0)
    with pytest.raises(loopgain.LoopError):
        loopgain.margin(0.2, branch=1.0)
    with pytest.raises(loopgain.LoopError):
        loopgain.margin(50.0)
