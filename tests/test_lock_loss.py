# Quadrature lock study tests
import numpy as np
import pytest

from kagami.records import MeasurementError
from study.lock_loss import judge_level

F_LO = 2.42e9
F_RF = 2.45e9
STOP = 200e-9


def tanks(phase_of_q, f_q=F_LO):
    # Build tank waves with Q lagging I by a phase that may move with time
    time = np.linspace(0.0, STOP, 400001)
    lo_i = 2 * np.pi * F_LO * time
    lo_q = 2 * np.pi * f_q * time + np.radians(phase_of_q(time))
    half = 0.3
    return {"time": time, "tip": half * np.sin(lo_i), "tin": -half * np.sin(lo_i),
            "tqp": half * np.sin(lo_q), "tqn": -half * np.sin(lo_q)}


def test_quadrature_is_locked():
    judged = judge_level(tanks(lambda time: -90.0 + 0 * time), F_RF, "steady")
    print(judged)
    assert judged["locked"] == 1
    assert judged["phase_mean_deg"] == pytest.approx(-90.0, abs=0.5)


def test_swing_within_the_sense_is_locked():
    swing = tanks(lambda time: -90.0 + 60.0 * np.sin(2 * np.pi * (F_RF - F_LO) * time))
    judged = judge_level(swing, F_RF, "swing of 60 deg")
    print(judged)
    assert judged["locked"] == 1
    assert judged["phase_least_deg"] == pytest.approx(-150.0, abs=3)
    assert judged["phase_most_deg"] == pytest.approx(-30.0, abs=3)


def test_slipped_cycle_is_not_locked():
    swing = tanks(lambda time: -90.0 + 100.0 * np.sin(2 * np.pi * (F_RF - F_LO) * time))
    judged = judge_level(swing, F_RF, "swing of 100 deg")
    print(judged)
    assert judged["locked"] == 0


def test_frequency_offset_is_not_locked():
    judged = judge_level(tanks(lambda time: -90.0 + 0 * time, f_q=F_LO + 5e6), F_RF, "Q 5 MHz off")
    print(judged)
    assert judged["locked"] == 0


def test_rf_below_lo_fails():
    with pytest.raises(MeasurementError, match="not above"):
        judge_level(tanks(lambda time: -90.0 + 0 * time), 2.40e9, "RF below")
