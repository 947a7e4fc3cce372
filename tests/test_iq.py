"""The quiescent-current bench finds the output devices by their nets."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import iq  # noqa: E402
from measure.spicerun import SpiceError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_extracted_fingers_either_way_round():
    found = iq.output_fingers((CASES / "iq_extracted.cir").read_text())

    assert found == {"pmos": [("x3", "sg13_hv_pmos"), ("x6", "sg13_hv_pmos")],
                     "nmos": [("x0", "sg13_hv_nmos"), ("x1", "sg13_hv_nmos")]}


def test_schematic_devices_and_not_the_pulls():
    found = iq.output_fingers((CASES / "iq_schematic.cir").read_text())

    assert found == {"pmos": [("xmop", "sg13_hv_pmos")], "nmos": [("xmon", "sg13_hv_nmos")]}


def test_probes_sum_every_finger():
    text = iq.control(iq.output_fingers((CASES / "iq_extracted.cir").read_text()))

    assert "@n.xdut.xamp.xout.x6.nsg13_hv_pmos[ids]" in text
    assert "let ipmos = abs(ipmos0) + abs(ipmos1)" in text
    assert "let inmos = abs(inmos0) + abs(inmos1)" in text


@pytest.mark.parametrize("drop, kind", [("sg13_hv_pmos", "PMOS"), ("sg13_hv_nmos", "NMOS")])
def test_missing_output_device_fails(drop, kind):
    text = "\n".join(line for line in (CASES / "iq_schematic.cir").read_text().splitlines()
                     if not (drop in line and " out " in f" {line} " and "hold" not in line))

    with pytest.raises(SpiceError, match=f"no output {kind}"):
        iq.output_fingers(text)


def test_output_devices_outside_gb_out_do_not_count():
    text = (CASES / "iq_extracted.cir").read_text().replace(".subckt gb_out", ".subckt gb_other")

    with pytest.raises(SpiceError, match="no output"):
        iq.output_fingers(text)


def test_lv_output_cell_by_name_and_flavour():
    text = (iq.Path(__file__).parent / "cases" / "iq_schematic.cir").read_text()
    text = text.replace("gb_out", "gbl_out").replace("sg13_hv_", "sg13_lv_")

    found = iq.output_fingers(text, "gbl_out", iq.devices("lv"))

    assert found == {"pmos": [("xmop", "sg13_lv_pmos")], "nmos": [("xmon", "sg13_lv_nmos")]}
    with pytest.raises(SpiceError, match="no output PMOS in gbl_out"):
        iq.output_fingers(text, "gbl_out", iq.devices("hv"))
