import os

import pytest

import decks
from decks import FIGURE, parameters, simulate
from measure import readout
from measure.readout import ReadoutError

DECK = "testmode_levels.cir"
IDEAL = readout.Tester(offset=0.0, gain_error=0.0)


def modes(vin, flip, nonflip):
    return vin, vin + flip + nonflip, vin - flip + nonflip


def expected(tag, tester):
    case = parameters(DECK)
    flip, nonflip = case[f"flip_{tag}"] * 1e3, case[f"nonflip_{tag}"] * 1e3
    readback = flip * (1 + tester.gain_error)
    return {
        f"vos_mv_{tag}": flip + nonflip,
        f"readback_mv_{tag}": readback,
        f"readback_error_mv_{tag}": readback - flip - nonflip,
    }


# readout arithmetic
@pytest.mark.parametrize("flip, nonflip", [(2.4e-3, 0.13e-3), (-0.7e-3, 0.41e-3), (-3.1e-3, -0.02e-3)])
def test_ideal_tester_returns_flipping_part(flip, nonflip):
    result = readout.readout(*modes(1.0, flip, nonflip), tester=IDEAL)

    assert result.vos_mv == pytest.approx((flip + nonflip) * 1e3, abs=1e-9)
    assert result.readback_mv == pytest.approx(flip * 1e3, abs=1e-9)
    assert result.readback_error_mv == pytest.approx(-nonflip * 1e3, abs=1e-9)


@pytest.mark.parametrize("level", [0.2, 1.0, 1.6])
def test_tester_offset_cancels(level):
    voltages = modes(level, -1.3e-3, 0.2e-3)

    plain = readout.readout(*voltages, tester=IDEAL)
    shifted = readout.readout(*voltages, tester=readout.Tester(offset=25e-3, gain_error=0.0))

    assert shifted.readback_mv == pytest.approx(plain.readback_mv, abs=1e-9)
    assert shifted.readback_error_mv == pytest.approx(plain.readback_error_mv, abs=1e-9)
    assert shifted.vos_mv == pytest.approx(plain.vos_mv, abs=1e-12)


@pytest.mark.parametrize("flip", [3.0e-3, -1.2e-3])
@pytest.mark.parametrize("gain_error", [1e-3, -0.05])
def test_tester_gain_error_scales_readback(flip, gain_error):
    tester = readout.Tester(offset=2e-3, gain_error=gain_error)

    result = readout.readout(*modes(1.6, flip, 0.1e-3), tester=tester)

    assert result.readback_mv == pytest.approx(flip * 1e3 * (1 + gain_error), abs=1e-9)
    assert result.readback_error_mv == pytest.approx(flip * 1e3 * gain_error - 0.1, abs=1e-9)


def test_default_tester_is_stated_one():
    assert readout.Tester() == readout.Tester(offset=2.0e-3, gain_error=1.0e-3)
    assert readout.Tester().read(1.0) == pytest.approx(1.003, abs=1e-12)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "1.0", True])
def test_readout_rejects_bad_voltage(bad):
    with pytest.raises(ReadoutError):
        readout.readout(1.0, bad, 1.0)


# statistics
@pytest.mark.parametrize("values, index", [([0.1, -0.3, 0.2], 1), ([-0.1, 0.3, -0.2], 1),
                                           ([0.25, 0.05, -0.4], 2), ([-0.4, 0.05, 0.25], 0)])
def test_worst_is_farthest_from_zero(values, index):
    assert readout.worst(values) == (index, values[index])


def test_three_sigma_about_mean():
    values = [1.0, 2.0, 3.0, 4.0, 5.0]
    sigma = 1.5811388300841898

    low, high = readout.three_sigma(values)

    assert (low, high) == pytest.approx((3.0 - 3 * sigma, 3.0 + 3 * sigma), abs=1e-12)


@pytest.mark.parametrize("values", [[], [0.1], [0.1, float("nan")], [0.2, "x"]])
def test_three_sigma_rejects_too_few_or_bad_values(values):
    with pytest.raises(ReadoutError):
        readout.three_sigma(values)


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], [0.2, None]])
def test_worst_rejects_none_or_bad_values(values):
    with pytest.raises(ReadoutError):
        readout.worst(values)


# printed figures
def printed_text(figures):
    return "\n".join(f"{name} = {value:.6g}" for name, value in figures.items()) + "\n"


def test_parse_figures_reads_every_level():
    figures = {name: 0.01 * index for index, name in enumerate(readout.figure_names())}

    assert readout.parse_figures("note: something\n" + printed_text(figures)) == pytest.approx(figures)


@pytest.mark.parametrize("damage", ["missing", "not a number", "nan", "twice"])
def test_parse_figures_fails_on_damage(damage):
    figures = {name: 0.1 for name in readout.figure_names()}
    text = printed_text(figures)
    if damage == "missing":
        text = text.replace("readback_error_mv_1p6 = 0.1\n", "")
    elif damage == "not a number":
        text = text.replace("vos_mv_0p2 = 0.1", "vos_mv_0p2 = 0.1x")
    elif damage == "nan":
        text = text.replace("readback_mv_1p0 = 0.1", "readback_mv_1p0 = nan")
    else:
        text += "vos_mv_1p0 = 0.2\n"

    with pytest.raises(ReadoutError):
        readout.parse_figures(text)


# post entry on simulated raw files
def entry(*arguments, env=None):
    return decks.entry("measure.readout", *arguments, env=env)


def printed(result):
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert all(FIGURE.match(line) for line in lines), result.stdout
    return {FIGURE.match(line)[1]: float(FIGURE.match(line)[2]) for line in lines}


def test_entry_on_simulated_levels(tmp_path):
    simulate(DECK, tmp_path)

    figures = printed(entry(tmp_path))

    wanted = {}
    for tag in readout.LEVELS:
        wanted.update(expected(tag, readout.Tester()))
    assert list(figures) == readout.figure_names()
    assert figures == pytest.approx(wanted, abs=1e-4)


def test_entry_defaults_to_signoff_dir(tmp_path):
    simulate(DECK, tmp_path)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}

    figures = printed(entry(env=env))

    assert figures["readback_mv_1p0"] == pytest.approx(expected("1p0", readout.Tester())["readback_mv_1p0"], abs=1e-4)


@pytest.mark.parametrize("damage", ["missing", "truncated", "no v(out)", "modes exchanged", "levels exchanged"])
def test_entry_fails_without_figures(damage, tmp_path):
    simulate(DECK, tmp_path)
    normal = tmp_path / "testmode_1p0_normal.raw"
    content = normal.read_bytes()
    if damage == "missing":
        (tmp_path / "testmode_1p6_swapped.raw").unlink()
    elif damage == "truncated":
        normal.write_bytes(content[:len(content) // 2])
    elif damage == "no v(out)":
        normal.write_bytes(content.replace(b"\tv(out)\t", b"\tv(xx)\t"))
    elif damage == "modes exchanged":
        # a swapped file from another level has another v(in)
        normal.write_bytes((tmp_path / "testmode_1p6_swapped.raw").read_bytes())
    else:
        (tmp_path / "testmode_0p2_normal.raw").write_bytes(content)

    result = entry(tmp_path)

    assert (result.returncode, result.stdout) == (1, "")
    assert len(result.stderr.splitlines()) == 1 and "error" in result.stderr
