import os

import pytest

import decks
from decks import parameters, printed, simulate
from measure import offset

MICROVOLT_IN_MV = 1e-3


def entry(*arguments, env=None):
    return decks.entry("measure.offset", *arguments, env=env)


def known(deck):
    case = parameters(deck)
    flip, nonflip = case["flip"] * 1e3, case["nonflip"] * 1e3
    return {
        "vos_mv": flip + nonflip,
        "readback_error_mv": -nonflip,
        "readback_mv": flip,
        "nonflip_mv": nonflip,
    }


@pytest.mark.parametrize("deck", ["offset_positive.cir", "offset_negative.cir"])
def test_extract_splits_known_offset(deck):
    case = parameters(deck)
    vin, flip, nonflip = case["vin"], case["flip"], case["nonflip"]

    result = offset.extract(vin, vin + flip + nonflip, vin - flip + nonflip)

    assert result.figures() == pytest.approx(known(deck), abs=MICROVOLT_IN_MV)
    assert result.readback_error_mv == pytest.approx(-result.nonflip_mv, abs=1e-9)


@pytest.mark.parametrize("deck", ["offset_positive.cir", "offset_negative.cir"])
def test_entry_on_simulated_modes(deck, tmp_path):
    simulate(deck, tmp_path)

    figures = printed(entry(tmp_path))

    assert list(figures) == ["vos_mv", "readback_error_mv", "readback_mv", "nonflip_mv"]
    assert figures == pytest.approx(known(deck), abs=MICROVOLT_IN_MV)


def test_entry_defaults_to_signoff_dir(tmp_path):
    simulate("offset_positive.cir", tmp_path)
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}

    figures = printed(entry(env=env))

    assert figures == pytest.approx(known("offset_positive.cir"), abs=MICROVOLT_IN_MV)


def test_entry_rejects_unequal_inputs(tmp_path):
    for sign in ("positive", "negative"):
        (tmp_path / sign).mkdir()
        simulate(f"offset_{sign}.cir", tmp_path / sign)
    run = tmp_path / "run"
    run.mkdir()
    (tmp_path / "positive" / "offset_normal.raw").rename(run / "offset_normal.raw")
    (tmp_path / "negative" / "offset_swapped.raw").rename(run / "offset_swapped.raw")

    result = entry(run)

    assert (result.returncode, result.stdout) == (1, "")
    assert "v(in) differs" in result.stderr


@pytest.mark.parametrize("damage", ["missing", "truncated", "no v(in)"])
def test_entry_fails_without_figures(damage, tmp_path):
    simulate("offset_positive.cir", tmp_path)
    normal = tmp_path / "offset_normal.raw"
    content = normal.read_bytes()
    if damage == "missing":
        (tmp_path / "offset_swapped.raw").unlink()
    elif damage == "truncated":
        normal.write_bytes(content[:len(content) // 2])
    else:
        normal.write_bytes(content.replace(b"\tv(in)\t", b"\tv(xx)\t"))

    result = entry(tmp_path)

    assert (result.returncode, result.stdout) == (1, "")
    assert len(result.stderr.splitlines()) == 1 and "error" in result.stderr


def test_entry_takes_a_wider_input_match(tmp_path):
    simulate("offset_input_moves.cir", tmp_path)

    strict = entry(tmp_path)
    wide = entry("--vin-match-uv", "10", tmp_path)

    assert strict.returncode == 1 and "v(in) differs" in strict.stderr
    assert wide.returncode == 0, wide.stderr
    assert "vos_mv = 2.53" in wide.stdout
