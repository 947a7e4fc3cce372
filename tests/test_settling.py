import math

import numpy as np
import pytest

import decks
from decks import parameters, printed
from measure import rawfile, settling

TOLERANCE = 1e-3


def simulate(deck, directory):
    return decks.simulate(deck, directory, "settle.raw")


def entry(directory):
    return decks.entry("measure.settling", directory)


def known(deck):
    case = parameters(deck)
    step = abs(case["out_b"] - case["out_a"])
    # An exponential passes 20% and 80% of its step tau*ln(4) apart
    first = {"settle": case["d1"] + case["tau1"] * math.log(step / TOLERANCE),
             "slew": 0.6 * step / (case["tau1"] * math.log(4))}
    second = {"settle": case["d2"] + case["tau2"] * math.log(step / TOLERANCE),
              "slew": 0.6 * step / (case["tau2"] * math.log(4))}
    rise, fall = (first, second) if case["b"] > case["a"] else (second, first)
    return {
        "settle_us": max(rise["settle"], fall["settle"]) * 1e6,
        "settle_rise_us": rise["settle"] * 1e6,
        "settle_fall_us": fall["settle"] * 1e6,
        "slew_rise_v_per_us": rise["slew"] * 1e-6,
        "slew_fall_v_per_us": fall["slew"] * 1e-6,
    }


def follower(corners, stop=11e-6, gain=1.0):
    """An ideal source through an output that reaches gain times each step at once."""
    time = np.arange(0, stop, 1e-9)
    source = np.interp(time, *zip(*corners))
    return time, source, source[0] + gain * (source - source[0])


STEP_AND_RETURN = [(0, 0.3), (1e-6, 0.3), (1.002e-6, 1.5), (6e-6, 1.5), (6.002e-6, 0.3), (11e-6, 0.3)]


@pytest.mark.parametrize("deck", ["settle_rise_slow.cir", "settle_fall_slow.cir", "settle_fall_first.cir"])
def test_known_exponentials(deck, tmp_path):
    simulate(deck, tmp_path)

    result = entry(tmp_path)

    figures = printed(result)
    assert list(figures) == list(known(deck))
    assert figures == pytest.approx(known(deck), rel=0.01)


def test_worst_edge_is_the_slower_one(tmp_path):
    worst = {}
    for deck in ("settle_rise_slow.cir", "settle_fall_slow.cir"):
        (tmp_path / deck).mkdir()
        waves = rawfile.read(simulate(deck, tmp_path / deck), ["v(src)", "v(out)"])
        result = settling.measure(waves["time"], waves["v(src)"], waves["v(out)"])
        worst[deck] = "rise" if result.worst == result.rise.settle else "fall"

    assert worst == {"settle_rise_slow.cir": "rise", "settle_fall_slow.cir": "fall"}


@pytest.mark.parametrize("deck, message", [
    ("settle_swapped.cir", "moves against the source"),
    ("settle_unsettled.cir", "has not settled"),
])
def test_bad_output_is_rejected(deck, message, tmp_path):
    waves = rawfile.read(simulate(deck, tmp_path), ["v(src)", "v(out)"])

    with pytest.raises(settling.SettlingError, match=message):
        settling.measure(waves["time"], waves["v(src)"], waves["v(out)"])
    result = entry(tmp_path)
    assert (result.returncode, result.stdout) == (1, "")
    assert message in result.stderr


@pytest.mark.parametrize("record, message", [
    (follower(STEP_AND_RETURN[:2] + [(1.002e-6, 0.9), (3e-6, 0.9)] + STEP_AND_RETURN[2:]), "exactly one step"),
    (follower(STEP_AND_RETURN + [(11.002e-6, 1.5), (13e-6, 1.5)], stop=13e-6), "exactly one step"),
    (follower(STEP_AND_RETURN, gain=0.5), "only 50%"),
    (follower(STEP_AND_RETURN, stop=6.0015e-6), "record too short"),
    (follower(STEP_AND_RETURN, stop=6.0025e-6), "record too short"),
    (follower(STEP_AND_RETURN, stop=6.04e-6), "record too short"),
])
def test_unusable_record_is_rejected(record, message):
    with pytest.raises(settling.SettlingError, match=message):
        settling.measure(*record)
