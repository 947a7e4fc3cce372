import math

import numpy as np
import pytest

import decks
from decks import printed
from measure import settling, smallstep


def second_order(t, zeta, omega):
    """Unit step response of a second-order system."""
    t = np.maximum(t, 0)
    if zeta >= 1:
        return 1 - np.exp(-omega * t) * (1 + omega * t)
    damped = omega * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    return 1 - np.exp(-zeta * omega * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)


def record(zeta_rise, zeta_fall, rise_first=True, omega=2 * math.pi * 4e6):
    low, high = (1.0, 1.01) if rise_first else (1.01, 1.0)
    time = np.arange(0, 5.5e-6, 1e-9)
    source = np.interp(time, [0, 0.5e-6, 0.502e-6, 3e-6, 3.002e-6, 5.5e-6], [low, low, high, high, low, low])
    first, second = (zeta_rise, zeta_fall) if rise_first else (zeta_fall, zeta_rise)
    output = (low + (high - low) * second_order(time - 0.5e-6, first, omega)
              + (low - high) * second_order(time - 3e-6, second, omega))
    return time, source, output


def peak(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


@pytest.mark.parametrize("rise_first", [True, False])
def test_overshoot_of_each_edge(rise_first):
    figures = smallstep.measure(*record(0.5, 0.7, rise_first))

    assert figures["overshoot_rise_pct"] == pytest.approx(peak(0.5), rel=0.02)
    assert figures["overshoot_fall_pct"] == pytest.approx(peak(0.7), rel=0.02)


def test_no_overshoot_when_overdamped():
    figures = smallstep.measure(*record(1.0, 1.0))

    assert figures["overshoot_rise_pct"] == pytest.approx(0, abs=0.05)
    assert figures["overshoot_fall_pct"] == pytest.approx(0, abs=0.05)


def test_settling_to_one_percent():
    omega = 2 * math.pi * 4e6
    figures = smallstep.measure(*record(0.5, 0.5, omega=omega))

    # the envelope falls to 1% of the step after about ln(100 / sqrt(1 - zeta^2)) / (zeta * omega)
    bound = math.log(100 / math.sqrt(1 - 0.25)) / (0.5 * omega) * 1e6
    assert 0.5 * bound < figures["settle_rise_us"] <= bound * 1.01
    assert figures["settle_fall_us"] == pytest.approx(figures["settle_rise_us"], rel=0.05)


def test_output_against_the_source_fails():
    time, source, output = record(0.5, 0.7)

    with pytest.raises(settling.SettlingError):
        smallstep.measure(time, source, 2 * output[0] - output)


def test_missing_record_fails(tmp_path):
    result = decks.entry("measure.smallstep", tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""
    assert "smallstep.raw" in result.stderr


def test_garbled_record_fails(tmp_path):
    (tmp_path / "smallstep.raw").write_bytes(b"Title: garbled\nNo. Variables: x\n\x00\x01")

    result = decks.entry("measure.smallstep", tmp_path)

    assert result.returncode == 1
    assert result.stdout == ""


def test_entry_prints_every_figure(tmp_path):
    decks.simulate("smallstep_ringing.cir", tmp_path)

    result = decks.entry("measure.smallstep", tmp_path)

    figures = printed(result)
    assert figures["overshoot_rise_pct"] == pytest.approx(peak(0.5), rel=0.03)
    assert figures["overshoot_fall_pct"] == pytest.approx(peak(0.7), rel=0.03)
