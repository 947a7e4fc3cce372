import math
import struct

import pytest

import decks
from decks import simulate
from measure import rawfile



@pytest.fixture(scope="module")
def originals(tmp_path_factory):
    """Raw files from ngspice: a binary and an ascii transient, and a binary operating point."""
    files = {}
    for kind, deck, name in [("binary", "settle_rise_slow.cir", "settle.raw"),
                             ("ascii", "settle_fall_first.cir", "settle.raw"),
                             ("op", "offset_positive.cir", "offset_normal.raw")]:
        directory = tmp_path_factory.mktemp(kind)
        simulate(deck, directory)
        files[kind] = (directory / name).read_bytes()
    return files


def data_start(content):
    return content.index(b"Binary:\n") + len(b"Binary:\n")


def overwrite(content, at, junk):
    return content[:at] + junk + content[at + len(junk):]


def halved(content):
    return content[:len(content) // 2]


def garbled_bytes(content):
    return overwrite(content, content.index(b"No. Points"), b"\x00\xffjunk\x13")


def garbled_text(content):
    return overwrite(content, content.index(b"No. Variables"), b"#garbage####")


# Each point is time, v(src) and v(out) as little-endian doubles
def not_a_number(content):
    return overwrite(content, data_start(content) + 8 * (3 * 500 + 2), b"\xff" * 8)


def infinite(content):
    return overwrite(content, data_start(content) + 8 * (3 * 700 + 1), struct.pack("<d", math.inf))


def emptied(content):
    return b""


def ascii_junk(content):
    return overwrite(content, content.index(b"\n 100\t") + len(b"\n 100\t"), b"junk-junk")


DAMAGE = [
    ("binary", halved, "truncated"),
    ("ascii", halved, "truncated"),
    ("op", halved, "truncated"),
    ("binary", garbled_bytes, "garbled header"),
    ("binary", garbled_text, "garbled header"),
    ("binary", not_a_number, "holds nan"),
    ("binary", infinite, "holds inf"),
    ("ascii", ascii_junk, "garbled data"),
    ("binary", emptied, "empty file"),
]
NAMES = [f"{kind}-{damage.__name__}" for kind, damage, message in DAMAGE]


def test_transients_read_alike(originals, tmp_path):
    for kind in ("binary", "ascii"):
        (tmp_path / kind).write_bytes(originals[kind])
    binary = rawfile.read(tmp_path / "binary", ["V(SRC)", "v(out)"])
    text = rawfile.read(tmp_path / "ascii", ["v(src)", "v(out)"])

    assert set(binary) == set(text) == {"time", "v(src)", "v(out)"}
    assert binary["time"][-1] == pytest.approx(11e-6)
    assert text["time"][-1] == pytest.approx(11e-6)
    assert len(binary["time"]) == len(binary["v(out)"]) > 1000
    assert binary["v(src)"][0] == pytest.approx(0.3)
    assert text["v(src)"][0] == pytest.approx(1.5)


def test_operating_point_has_one_point_and_no_sweep(originals, tmp_path):
    path = tmp_path / "offset_normal.raw"
    path.write_bytes(originals["op"])

    waves = rawfile.read(path, ["v(in)", "v(out)"])

    assert set(waves) == {"v(in)", "v(out)"}
    assert waves["v(in)"].tolist() == [1.0]
    assert waves["v(out)"].tolist() == pytest.approx([1.00253], abs=1e-12)


@pytest.mark.parametrize("kind, damage, message", DAMAGE, ids=NAMES)
def test_damaged_file_is_refused(originals, kind, damage, message, tmp_path):
    path = tmp_path / "settle.raw"
    path.write_bytes(damage(originals[kind]))

    with pytest.raises(rawfile.RawFileError, match=message) as caught:
        rawfile.read(path, ["v(src)" if kind != "op" else "v(in)", "v(out)"])
    assert "\n" not in str(caught.value)


def test_missing_trace_and_file(originals, tmp_path):
    path = tmp_path / "settle.raw"
    path.write_bytes(originals["binary"])

    with pytest.raises(rawfile.RawFileError, match="no trace v\\(nowhere\\)"):
        rawfile.read(path, ["v(out)", "v(nowhere)"])
    with pytest.raises(rawfile.RawFileError, match="no such file"):
        rawfile.read(tmp_path / "absent.raw", ["v(out)"])


@pytest.mark.parametrize("kind, damage, message", DAMAGE[:2] + DAMAGE[3:] + [("binary", None, "no such file")],
                         ids=NAMES[:2] + NAMES[3:] + ["missing"])
def test_settling_entry_prints_no_figure(originals, kind, damage, message, tmp_path):
    if damage:
        (tmp_path / "settle.raw").write_bytes(damage(originals[kind]))

    result = decks.entry("measure.settling", tmp_path)

    assert (result.returncode, result.stdout) == (1, "")
    assert len(result.stderr.splitlines()) == 1 and message in result.stderr

