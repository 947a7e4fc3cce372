import re

import numpy as np
import pytest
from numpy.polynomial import Polynomial

import decks
from decks import CASES, figure_lines, parameters
from measure import loopgain, rawfile

MHZ = 1e6
PEAKING_CASE = "stability_m1_v1.0.raw"


def simulate(deck, directory):
    return decks.simulate(deck, directory, "loop.raw")


def entry(directory):
    return decks.entry("measure.loopgain", directory)


def factors(case):
    """The deck's poles and zeros as polynomials in x = f / 1 MHz, each with its power."""
    found = [(Polynomial([1, 1j * MHZ / case[name]]), -1) for name in ("f1", "f2", "f3") if name in case]
    for kind, power in (("z", 1), ("p", -1)):
        if f"f{kind}" in case:
            ratio = MHZ / case[f"f{kind}"]
            found.append((Polynomial([1, 1j * ratio / case[f"q{kind}"], -ratio ** 2]), power))
    return found


def positive_roots(coefficients):
    roots = np.polynomial.polynomial.polyroots(coefficients)
    real = roots[(abs(roots.imag) < 1e-9 * abs(roots.real)) & (roots.real > 0)].real
    return sorted(x for x in real if 1 / MHZ <= x <= 1e9 / MHZ)


def product(polynomials):
    result = Polynomial([1])
    for polynomial in polynomials:
        result = result * polynomial
    return result


def known(deck):
    """Unity and -180 degree crossings of the closed form, as (frequency, margin) lists."""
    case = parameters(deck)
    parts = factors(case)
    numerator = case["a0"] * product(poly for poly, power in parts if power > 0)
    denominator = product(poly for poly, power in parts if power < 0)

    # Every factor has a positive imaginary part above 0 Hz, so its angle needs no unwrapping
    def phase(x):
        return np.degrees(sum(power * np.angle(poly(x)) for poly, power in parts))

    def loop(x):
        return numerator(x) / denominator(x)

    def conjugate(poly):
        return Polynomial(np.conj(poly.coef))

    unity = positive_roots((numerator * conjugate(numerator) - denominator * conjugate(denominator)).coef.real)
    real = positive_roots((numerator * conjugate(denominator)).coef.imag)
    return ([(x * MHZ, 180 + phase(x)) for x in unity],
            [(x * MHZ, -20 * np.log10(abs(loop(x)))) for x in real if loop(x).real < 0])


def check(crossings, expected, tolerance):
    assert len(crossings) == len(expected)
    for crossing, (frequency, margin) in zip(crossings, expected):
        assert crossing.frequency == pytest.approx(frequency, rel=2e-3)
        assert crossing.margin == pytest.approx(margin, abs=tolerance)


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    """Raw files of every loop deck, by deck name."""
    files = {}
    for deck in sorted(CASES.glob("loop_*.cir")):
        directory = tmp_path_factory.mktemp(deck.stem)
        files[deck.name] = simulate(deck.name, directory).read_bytes()
    return files


def read(sweeps, deck, directory):
    path = directory / "loop.raw"
    path.write_bytes(sweeps[deck])
    waves = rawfile.read(path, "loop")
    assert np.iscomplexobj(waves["loop"])
    return waves["frequency"], waves["loop"]


@pytest.mark.parametrize("deck, unity_count, worst", [
    ("loop_three_pole.cir", 1, 0),
    ("loop_peaking_last.cir", 3, 2),
    ("loop_peaking_first.cir", 3, 0),
])
def test_margins_match_closed_form(sweeps, deck, unity_count, worst, tmp_path):
    phase_margins, gain_margins = known(deck)
    # Case as designed
    assert len(phase_margins) == unity_count and len(gain_margins) == 1
    margins_only = [margin for frequency, margin in phase_margins]
    assert int(np.argmin(margins_only)) == worst and len(set(np.round(margins_only))) == unity_count

    result = loopgain.margins(*read(sweeps, deck, tmp_path))

    check(result.gain_crossovers, phase_margins, 0.5)
    check(result.phase_crossovers, gain_margins, 0.1)
    assert [crossing.phase_deg for crossing in result.phase_crossovers] == [-180]


@pytest.mark.parametrize("deck, message", [
    ("loop_two_pole.cir", "the phase never reaches -180 degrees below 1 GHz"),
    ("loop_wrong_sign.cir", "phase of 179.9 degrees at 1 Hz.*wrong sign"),
])
def test_unusable_loop_is_rejected(sweeps, deck, message, tmp_path):
    with pytest.raises(loopgain.LoopGainError, match=message):
        loopgain.margins(*read(sweeps, deck, tmp_path))


def fill_run(sweeps, directory):
    for name in loopgain.CASES:
        deck = "loop_peaking_last.cir" if name == PEAKING_CASE else "loop_three_pole.cir"
        (directory / name).write_bytes(sweeps[deck])


def test_entry_prints_every_crossing(sweeps, tmp_path):
    fill_run(sweeps, tmp_path)
    steady_pm, steady_gm = known("loop_three_pole.cir")
    peaking_pm, peaking_gm = known("loop_peaking_last.cir")
    expected_pm, expected_gm = [], []
    for name in loopgain.CASES:
        pm, gm = (peaking_pm, peaking_gm) if name == PEAKING_CASE else (steady_pm, steady_gm)
        expected_pm += [margin for frequency, margin in pm]
        expected_gm += [margin for frequency, margin in gm]

    result = entry(tmp_path)

    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    figures = figure_lines(result.stdout)
    assert [name for name, _ in figures] == ["pm_deg"] * 8 + ["gain_margin_db"] * 6
    assert [value for _, value in figures[:8]] == pytest.approx(expected_pm, abs=0.5)
    assert [value for _, value in figures[8:]] == pytest.approx(expected_gm, abs=0.1)

    plain = lines[len(figures):]
    assert len(plain) == 7 and not any("=" in line for line in plain)
    assert plain[0].startswith("mode 0, input 0.2 V: unity gain at 0.905 MHz (PM 59.3 deg)")
    assert plain[4] == ("mode 1, input 1.0 V: unity gain at 1.05 MHz (PM 87.3 deg), 4.5 MHz (PM 54.3 deg), "
                        "5.32 MHz (PM -50.7 deg); phase -180 deg at 4.97 MHz (GM -4.1 dB)")
    assert plain[6] == ("worst phase margin -50.7 deg in mode 1, input 1.0 V, "
                        "worst gain margin -4.1 dB in mode 1, input 1.0 V")


def garble(path):
    content = path.read_bytes()
    at = content.index(b"No. Points")
    path.write_bytes(content[:at] + b"#garbage##" + content[at + 10:])


@pytest.mark.parametrize("damage, message", [
    ("missing", "no stability_m1_v1.6.raw"),
    ("truncated", "truncated"),
    ("garbled", "garbled header"),
    ("empty", "no stability_\\*.raw file"),
])
def test_entry_fails_without_figures(sweeps, damage, message, tmp_path):
    fill_run(sweeps, tmp_path)
    damaged = tmp_path / "stability_m1_v1.6.raw"
    if damage == "missing":
        damaged.unlink()
    elif damage == "truncated":
        content = damaged.read_bytes()
        damaged.write_bytes(content[:len(content) // 2])
    elif damage == "garbled":
        garble(damaged)
    else:
        for path in tmp_path.glob("*.raw"):
            path.unlink()

    result = entry(tmp_path)

    assert (result.returncode, result.stdout) == (1, "")
    assert len(result.stderr.splitlines()) == 1 and "error" in result.stderr
    assert re.search(message, result.stderr)


def test_entry_takes_named_levels(sweeps, tmp_path):
    for name in loopgain.cases(("low", "mid", "high")):
        (tmp_path / name).write_bytes(sweeps["loop_three_pole.cir"])

    plain = decks.entry("measure.loopgain", "--levels", "low,mid,high", tmp_path)
    missing = decks.entry("measure.loopgain", "--levels", "low,mid,top", tmp_path)

    assert plain.returncode == 0, plain.stderr
    assert [name for name, _ in figure_lines(plain.stdout)] == ["pm_deg"] * 6 + ["gain_margin_db"] * 6
    assert "mode 0, input low: unity gain at" in plain.stdout
    assert missing.returncode == 1 and "no stability_m0_vtop.raw" in missing.stderr
