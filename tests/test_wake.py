import math

import numpy as np
import pytest

import decks
from decks import printed
from measure import wake
from measure.settling import SettlingError

LOAD = 1.65
STEP = 1e-9


def simulate(deck, directory):
    return decks.simulate(deck, directory, "wake.raw")


def entry(directory):
    return decks.entry("measure.wake", directory)


def settle_time(delay, tau, step):
    return delay + tau * math.log(abs(step) / 1e-3)


def record(wakes, slow_final=1.0, kick=0.0):
    """A record of fast wakes, each 10 us long, then a slow 2 us en ramp and 8 us on.

    A wake is (final, delay, tau, bump, rdy_after, probe_tau): the output leaves the load's
    level after delay and settles with tau, a Gaussian bump of height bump sits 0.2 us
    after the edge, rdy rises rdy_after after the edge and the probe rises with probe_tau.
    kick is a step of the output at each power-down, decaying toward the load's level.
    """
    span = 10e-6 * len(wakes) + 11e-6
    time = np.arange(0, span, STEP)
    enable, output = np.zeros_like(time), np.full_like(time, LOAD)
    ready, probe, supply = np.zeros_like(time), np.zeros_like(time), np.full_like(time, 1e-9)

    for number, (final, delay, tau, bump, rdy_after, probe_tau) in enumerate(wakes):
        start, stop = number * 10e-6 + 1e-6, number * 10e-6 + 9e-6
        on = (time >= start) & (time < stop)
        since = time - start
        enable += np.clip((time - start) / 2e-9, 0, 1) * (time < stop) * 3.3
        moved = np.where(since > delay, 1 - np.exp(-(since - delay) / tau), 0)
        output[on] = (LOAD + (final - LOAD) * moved + bump * np.exp(-((since - 0.2e-6) / 40e-9) ** 2))[on]
        after = (time >= stop) & (time < stop + 2e-6)
        output[after] = LOAD + (final + kick - LOAD) * np.exp(-(time[after] - stop) / 0.2e-6)
        ready[on & (since >= rdy_after)] = 3.3
        probe[on] = (80e-6 * (1 - np.exp(-since / probe_tau)))[on]
        supply[on] = 400e-6

    start = len(wakes) * 10e-6 + 1e-6
    enable += np.clip((time - start) / 2e-6, 0, 1) * 3.3
    since = time - start - 1e-6
    late = since > 0
    output[late] = LOAD + (slow_final - LOAD) * (1 - np.exp(-since[late] / 0.2e-6))
    ready[late] = 3.3
    probe[time >= start] = 80e-6
    supply[time >= start] = 400e-6
    supply[(since > 0.5e-6) & (since < 0.7e-6)] = 600e-6
    return time, enable, output, np.full_like(time, LOAD), ready, probe, supply


def test_known_sequence_from_the_simulator(tmp_path):
    simulate("wake_sequence.cir", tmp_path)

    figures = printed(entry(tmp_path))

    assert list(figures) == ["wake_us", "wake_excursion_mv", "sink_ratio_at_rdy", "supply_peak_ratio"]
    assert figures["wake_us"] == pytest.approx(settle_time(0.5, 0.15, 1.45), rel=0.005)
    assert figures["wake_excursion_mv"] == pytest.approx(20.0, abs=0.1)
    assert figures["sink_ratio_at_rdy"] == pytest.approx(1 - math.exp(-0.3 / 0.25), rel=0.005)
    assert figures["supply_peak_ratio"] == pytest.approx(1.75, rel=0.005)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_wake_and_least_ratio_in_both_orders(order):
    cases = [(0.2, 0.3e-6, 0.10e-6, 0, 0.2e-6, 0.1e-6), (1.6, 0.6e-6, 0.25e-6, 0, 0.3e-6, 0.3e-6)]

    figures = wake.measure(*record([cases[k] for k in order]))

    slow = settle_time(0.6e-6, 0.25e-6, 1.6 - LOAD)
    assert figures["wake_us"] == pytest.approx(slow * 1e6, rel=0.01)
    assert figures["sink_ratio_at_rdy"] == pytest.approx(1 - math.exp(-1.0), rel=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_excursion_either_way_in_both_orders(order):
    # 15 mV over the load's level in one wake, 25 mV under the final level in the other
    cases = [(0.2, 0.4e-6, 0.1e-6, 0.015, 0.2e-6, 0.1e-6), (1.6, 0.6e-6, 0.1e-6, 0, 0.2e-6, 0.1e-6)]
    time, enable, output, *rest = record([cases[k] for k in order])
    second = (order.index(1) * 10e-6 + 1e-6 + 1.5e-6)
    output = output - 0.025 * np.exp(-((time - second) / 50e-9) ** 2)

    figures = wake.measure(time, enable, output, *rest)

    assert figures["wake_excursion_mv"] == pytest.approx(25.0, abs=0.1)


def test_travel_between_the_two_levels_is_no_excursion():
    figures = wake.measure(*record([(0.2, 0.3e-6, 0.1e-6, 0, 0.2e-6, 0.1e-6)]))

    assert figures["wake_excursion_mv"] == pytest.approx(0.0, abs=1e-6)


def test_power_down_kick_beyond_the_load_counts():
    figures = wake.measure(*record([(1.6, 0.3e-6, 0.1e-6, 0, 0.2e-6, 0.1e-6)], kick=0.062))

    assert figures["wake_excursion_mv"] == pytest.approx(12.0, abs=0.1)


def test_supply_peak_is_a_mean_not_a_spike():
    time, *waves, supply = record([(0.2, 0.3e-6, 0.1e-6, 0, 0.2e-6, 0.1e-6)])
    spike = (time > 12.0e-6) & (time < 12.005e-6)
    supply[spike] = 5e-3

    figures = wake.measure(time, *waves, supply)

    assert np.max(supply) / 400e-6 == pytest.approx(12.5)
    assert figures["supply_peak_ratio"] == pytest.approx(1.5, rel=0.01)


def bad(wakes, **changes):
    time, enable, output, level, ready, probe, supply = record(wakes)
    waves = dict(enable=enable, output=output, level=level, ready=ready, probe=probe, supply=supply)
    for name, change in changes.items():
        waves[name] = change(time, waves[name])
    return time, waves


FAST = (0.2, 0.3e-6, 0.1e-6, 0, 0.2e-6, 0.1e-6)


@pytest.mark.parametrize("changes, message", [
    (dict(enable=lambda t, w: 3.3 - w), "en does not start low"),
    (dict(enable=lambda t, w: np.where(t > 10e-6, 0, w)), "en does not end high"),
    (dict(ready=lambda t, w: np.where(t < 2e-6, 3.3, w)), "rdy is high when en starts to rise"),
    (dict(ready=lambda t, w: np.where(t < 10e-6, 0, w)), "rdy does not rise"),
    (dict(output=lambda t, w: np.where(t < 10e-6, LOAD, w)), "never wakes"),
    (dict(output=lambda t, w: np.where((t > 1e-6) & (t < 9e-6), 0.2 + 0.5 * np.exp(-(t - 1e-6) / 3e-6), w)),
     "has not settled"),
    (dict(probe=lambda t, w: np.where(t > 9e-6, 0, w) * (t < 9e-6)), "no current"),
])
def test_unusable_record_is_rejected(changes, message):
    time, waves = bad([FAST], **changes)

    with pytest.raises(SettlingError, match=message):
        wake.measure(time, **waves)


def test_a_record_without_a_slow_edge_is_rejected():
    waves = record([FAST])
    keep = waves[0] < 8.9e-6

    with pytest.raises(SettlingError, match="no slow rising en edge"):
        wake.measure(*(wave[keep] for wave in waves))


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled"])
def test_damaged_file_fails(damage, tmp_path):
    path = simulate("wake_sequence.cir", tmp_path)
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
