import pytest

from measure.figures import FigureError, figure_lines, figures
from measure.spicerun import SpiceError, run

LOG = """
Circuit: * supply bench, iq_corner
Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
idd                 =  -3.722152e-04 from=  1.500000e-05 to=  2.000000e-05
ipmos               =  1.377947e-04 from=  1.500000e-05 to=  2.000000e-05
No. of Data Rows : 1
idd_ua = 3.722152e+02
  Margin_Out_NMOS=.25
mode 0, input 0.2 V: unity gain at 0.905 MHz (PM 59.3 deg)
iq_ratio = 1
"""


def test_known_log():
    assert figures(LOG) == {
        "idd": -3.722152e-04,
        "ipmos": 1.377947e-04,
        "idd_ua": 3.722152e+02,
        "margin_out_nmos": 0.25,
        "iq_ratio": 1.0,
    }


def test_no_figures_is_empty():
    assert figures("Circuit: * empty\nNo. of Data Rows : 1\n") == {}


def test_repeats_are_kept_in_order():
    text = "pm_deg = 59.3\npm_deg = 54.3\ngain_margin_db = -4.1\n"

    assert figure_lines(text) == [("pm_deg", 59.3), ("pm_deg", 54.3), ("gain_margin_db", -4.1)]
    with pytest.raises(FigureError, match="pm_deg is printed twice"):
        figures(text)


@pytest.mark.parametrize("line", [
    "gain = nan",
    "gain = inf",
    "gain = -1e999",
    "gain = 1.2.3",
    "gain = ",
    "gain =",
    "gain = failed",
    "gain = 1,5",
    "gain = 1_000",
    "gain = 0x10",
])
def test_garbled_number_fails(line):
    with pytest.raises(FigureError, match="line 2: no finite number"):
        figures(f"vos_mv = 0.43\n{line}\n")


DECK = """* figure reader
v1 a 0 1
r1 a 0 1k
.control
op
let gain_db = 20 * log10(v(a) / 0.5)
print gain_db
echo {extra}
.endc
.end
"""


def test_spice_log(tmp_path):
    found = run(DECK.format(extra="done"), tmp_path, "reader")

    assert found == pytest.approx({"gain_db": 6.0206}, rel=1e-4)


def test_garbled_spice_log_fails(tmp_path):
    with pytest.raises(SpiceError, match="reader: line .*'loss = 1.2.3'"):
        run(DECK.format(extra="loss = 1.2.3"), tmp_path, "reader")
