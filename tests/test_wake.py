import math

import numpy as np
import pytest

import decks
from decks import parameters, printed
from measure import wake
from measure.settling import SettlingError

TOLERANCE = 1e-3


def simulate(deck, directory):
    return decks.simulate(deck, directory, "wake.raw")


def entry(directory):
    return decks.entry("measure.wake", directory)


def known(deck):
    case = parameters(deck)
    step = abs(case["out_b"] - case["out_a"])
    return case["d"] + case["tau"] * math.log(step / TOLERANCE)


@pytest.mark.parametrize("deck", ["wake_falling.cir", "wake_rising.cir"])
def test_known_exponentials(deck, tmp_path):
    simulate(deck, tmp_path)

    figures = printed(entry(tmp_path))

    assert list(figures) == ["wake_us", "out_final_v"]
    assert figures["wake_us"] == pytest.approx(known(deck) * 1e6, rel=0.01)
    assert figures["out_final_v"] == pytest.approx(parameters(deck)["out_b"], abs=1e-4)


def test_two_cases_are_told_apart(tmp_path):
    times = {}
    for deck in ("wake_falling.cir", "wake_rising.cir"):
        (tmp_path / deck).mkdir()
        simulate(deck, tmp_path / deck)
        times[deck] = printed(entry(tmp_path / deck))["wake_us"]

    assert times["wake_rising.cir"] > 2 * times["wake_falling.cir"]


@pytest.mark.parametrize("deck, message", [
    ("wake_disabled.cir", "en does not start low"),
    ("wake_unsettled.cir", "has not settled"),
])
def test_bad_record_is_rejected(deck, message, tmp_path):
    simulate(deck, tmp_path)

    result = entry(tmp_path)

    assert (result.returncode, result.stdout) == (1, "")
    assert message in result.stderr


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_damaged_file_fails(damage, tmp_path):
    path = simulate("wake_falling.cir", tmp_path)
    content = path.read_bytes()
    if damage == "missing":
        path.unlink()
    elif damage == "truncated":
        path.write_bytes(content[:len(content) // 2])
    else:
        at = content.index(b"No. Points")
        path.write_bytes(content[:at] + b"\x00\xffjunk\x13" + content[at + 10:])

    result = entry(tmp_path)

    assert (result.returncode, result.stdout) == (1, "")
    assert len(result.stderr.splitlines()) == 1 and "error" in result.stderr


def ramp(corners, stop=10e-6):
    time = np.arange(0, stop, 1e-9)
    return time, np.interp(time, *zip(*corners))


@pytest.mark.parametrize("enable, message", [
    ([(0, 0), (1e-6, 0), (1.002e-6, 3.3), (3e-6, 3.3), (3.002e-6, 0), (10e-6, 0)], "does not end high"),
    ([(0, 0), (1e-6, 0), (1.002e-6, 3.3), (3e-6, 3.3), (3.002e-6, 0), (5e-6, 0), (5.002e-6, 3.3)],
     "rise once and stay high"),
    ([(0, 0), (10e-6, 0)], "no edge"),
    ([(0, 0), (9.988e-6, 0), (9.99e-6, 3.3), (10e-6, 3.3)], "too short"),
])
def test_unusable_enable_is_rejected(enable, message):
    time, en = ramp(enable)
    output = np.full(time.size, 1.0)

    with pytest.raises(SettlingError, match=message):
        wake.measure(time, en, output)
