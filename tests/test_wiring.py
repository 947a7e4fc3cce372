"""The wiring record takes the macro's net capacitance less the leaves' own."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

AMP = ROOT / "spice" / "gb_amp.spice"


def leaf_netlist(leaf, lines=()):
    ports = " ".join(wiring.subckt_ports(ROOT / "spice" / f"{leaf}.spice", leaf))
    return "\n".join([f"* {leaf}, extracted by Magic", f".subckt {leaf} {ports}", *lines, f".ends {leaf}", ""])


@pytest.fixture
def extracted(tmp_path):
    for leaf in wiring.LEAVES:
        (tmp_path / f"{leaf}.spice").write_text(leaf_netlist(leaf))
    (tmp_path / "gb_core.spice").write_text(leaf_netlist("gb_core", ["C0 fold_a vss 10f", "C1 inp vss 2e-15"]))
    (tmp_path / "gb_fold.spice").write_text(leaf_netlist("gb_fold", ["C0 fold_a vss 5f"]))
    macro = ["C0 xamp_fold_a vss 20f", "C1 xamp_fold_a xamp_fold_b 4f", "C2 in vss 3f"]
    nets = {net for words in (line.split() for line in AMP.read_text().splitlines())
            if words and words[0].startswith("xw") for net in [words[1]]}
    pins = {"inp": "in", "out": "out", "ibias": "ibias", "swap": "swap", "en": "en"}
    macro += [f"C{index + 10} {pins.get(net, 'xamp_' + net)} vss 1f"
              for index, net in enumerate(sorted(nets - {"fold_a", "fold_b"}))]
    (tmp_path / "gigbuf.spice").write_text("\n".join([".subckt gigbuf vdd vss in out ibias swap en", *macro,
                                                      ".ends gigbuf", ""]))
    return tmp_path


def test_between_blocks_is_the_macro_less_the_leaves(extracted):
    rows = wiring.between_blocks(extracted, AMP)

    assert rows["fold_a"]["macro"] == pytest.approx(24.0)
    assert rows["fold_a"]["leaves"] == pytest.approx(15.0)
    assert rows["fold_a"]["between"] == pytest.approx(9.0)
    assert rows["fold_b"]["between"] == pytest.approx(4.0)
    assert rows["in"]["between"] == pytest.approx(2.0)
    assert rows["fold_a"]["estimate"] == 40.0


def test_record_says_whether_the_estimate_covers_it(extracted):
    rows = wiring.between_blocks(extracted, AMP)
    rows["fold_a"]["between"] = 55.0

    text = wiring.record(rows)

    assert "| fold_a | 24.0 | 15.0 | 55.0 | 40 | no |" in text
    assert "| fold_b | 4.0 | 0.0 | 4.0 | 40 | yes |" in text


def test_a_net_missing_from_the_macro_fails(extracted):
    text = (extracted / "gigbuf.spice").read_text().replace("xamp_dion", "xamp_other")
    (extracted / "gigbuf.spice").write_text(text)

    with pytest.raises(wiring.WiringError, match="no net xamp_dion"):
        wiring.between_blocks(extracted, AMP)


def test_unreadable_capacitor_fails(extracted):
    (extracted / "gb_fold.spice").write_text(leaf_netlist("gb_fold", ["C0 fold_a vss lots"]))

    with pytest.raises(wiring.WiringError, match="unreadable capacitance"):
        wiring.between_blocks(extracted, AMP)


def test_missing_leaf_netlist_fails(extracted):
    (extracted / "gb_out.spice").unlink()

    with pytest.raises(wiring.WiringError, match="gb_out.spice"):
        wiring.between_blocks(extracted, AMP)


def test_wrong_subcircuit_fails(extracted):
    (extracted / "gb_out.spice").write_text(leaf_netlist("gb_abctl"))

    with pytest.raises(wiring.WiringError, match="no subcircuit gb_out"):
        wiring.between_blocks(extracted, AMP)
