import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from datasheet import datasheet, model_settle, plots, records
from datasheet.records import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LIMITS = CASES / "datasheet_limits.toml"
VALUES = CASES / "datasheet_values.csv"
CORNERS = ["tt", "ss", "ss_hot"]


def rows():
    return {row.name: row for row in records.read_limits(LIMITS)[1]}


def summaries(values_path=VALUES):
    values = records.read_values(values_path)
    return [records.summarise(row, values, CORNERS) for row in rows().values()]


def reordered(tmp_path, order):
    lines = VALUES.read_text().splitlines()
    body = lines[1:]
    path = tmp_path / "values.csv"
    path.write_text("\n".join([lines[0], *order(body)]) + "\n")
    return path


def copy_with(tmp_path, source, old, new):
    path = tmp_path / source.name
    text = source.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# known answers
def test_summary_of_known_rows():
    found = {summary.row.name: summary for summary in summaries()}

    gain = found["dc_gain"]
    assert (gain.least.value, gain.typical.value, gain.greatest.value) == (78.5, 96.0, 99.5)
    assert gain.worst.where == "ss_hot vout=0.3"
    assert gain.count == 6 and gain.met

    settle = found["settling"]
    assert (settle.least.value, settle.typical.value, settle.greatest.value) == (0.30, 0.30, 0.41)
    assert settle.worst.where == "ss"

    offset = found["offset_3sigma"]
    assert (offset.least.value, offset.typical.value, offset.greatest.value) == (-2.1, -1.8, 2.4)
    assert offset.worst.where == "ss_hot, 3sigma of 30 samples"

    noise = found["noise_10k"]
    assert noise.worst.value == 31.2 and not noise.met


@pytest.mark.parametrize("order", [lambda lines: lines, lambda lines: lines[::-1],
                                   lambda lines: sorted(lines, key=lambda line: line.split(",")[-3])],
                         ids=["as written", "reversed", "by value"])
def test_summary_does_not_depend_on_order(tmp_path, order):
    expected = [(summary.least, summary.typical, summary.greatest, summary.worst) for summary in summaries()]

    found = summaries(reordered(tmp_path, order))

    assert [(summary.least, summary.typical, summary.greatest, summary.worst) for summary in found] == expected


@pytest.mark.parametrize("first, second", [("0.30", "0.41"), ("0.41", "0.30")])
def test_least_and_greatest_in_both_orders(tmp_path, first, second):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value,unit,netlist\nsettling,tt,{first},us,layout\nsettling,ss,{second},us,layout\n"
                    "settling,ss_hot,0.35,us,layout\n")

    summary = records.summarise(rows()["settling"], records.read_values(path), CORNERS)

    assert summary.least.value == 0.30 and summary.greatest.value == 0.41
    assert summary.worst.value == 0.41


@pytest.mark.parametrize("where, corner", [("ss_hot vout=0.3", "ss_hot"), ("ss vout=0.3", "ss"),
                                           ("ss_hot, 3sigma of 30 samples", "ss_hot"), ("tt sample 7", "tt")])
def test_corner_of_takes_the_longest_name(where, corner):
    assert records.corner_of(where, CORNERS) == corner


def test_report_and_table_agree_with_the_values():
    found = summaries()

    report, statuses = records.read_report(CASES / "datasheet_report.json", found)
    table = records.check_table(CASES / "datasheet_table.md", found)

    assert report["verdict"] == "PASS"
    assert statuses == {"dc_gain": "met", "settling": "met", "offset_3sigma": "met", "noise_10k": "missed"}
    assert table["noise_10k"] == "missed on the schematic (stretch)"


# missing and garbled inputs
def test_missing_values_file_is_named(tmp_path):
    with pytest.raises(InputError, match="values.csv is missing"):
        records.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new, message", [
    ("settling,ss,0.41,", "settling,ss,fast,", "'fast' is not a number"),
    ("settling,ss,0.41,", "settling,ss,nan,", "value nan"),
    ("row,where,value,unit,netlist", "row,where,value", "columns"),
    ("settling,ss,0.41,us,schematic", "settling,ss,0.41,us", "4 fields"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(InputError, match=message):
        records.read_values(copy_with(tmp_path, VALUES, old, new))


def test_missing_corner_fails(tmp_path):
    path = reordered(tmp_path, lambda lines: [line for line in lines if not line.startswith("settling,ss_hot")])

    with pytest.raises(InputError, match="settling: no value at ss_hot"):
        summaries(path)


def test_missing_sample_value_fails(tmp_path):
    path = reordered(tmp_path, lambda lines: [line for line in lines if not line.endswith("2.4,mV,schematic")])

    with pytest.raises(InputError, match="offset_3sigma: 1 values at ss_hot, expected 2"):
        summaries(path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(InputError, match="'ff settling' names none"):
        summaries(copy_with(tmp_path, VALUES, "settling,tt,", "settling,ff settling,"))


def test_report_at_odds_with_values_fails(tmp_path):
    path = copy_with(tmp_path, CASES / "datasheet_report.json", "3 values from 0.3 to 0.41", "3 values from 0.3 to 0.52")

    with pytest.raises(InputError, match="settling reads"):
        records.read_report(path, summaries())


def test_report_without_a_row_fails(tmp_path):
    report = json.loads((CASES / "datasheet_report.json").read_text())
    report["checks"]["spec"]["notes"] = []
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))

    with pytest.raises(InputError, match="no note on stretch row noise_10k"):
        records.read_report(path, summaries())


def test_truncated_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text((CASES / "datasheet_report.json").read_text()[:200])

    with pytest.raises(InputError, match="not valid JSON"):
        records.read_report(path, summaries())


def test_table_status_at_odds_with_values_fails(tmp_path):
    path = copy_with(tmp_path, CASES / "datasheet_table.md", "missed on the schematic (stretch)",
                     "met on the schematic (stretch)")

    with pytest.raises(InputError, match="noise_10k is 'met"):
        records.check_table(path, summaries())


# generated records
def copied_testmode(tmp_path, image=True):
    path = tmp_path / "testmode.md"
    shutil.copy(CASES / "datasheet_testmode.md", path)
    if image:
        (tmp_path / "datasheet_hist.png").write_bytes(b"\x89PNG\r\n")
    return path


def test_testmode_results(tmp_path):
    record = records.read_testmode(copied_testmode(tmp_path), ["tt", "ss"])

    assert record["commands"] == ["python testmode/readout.py", "make testmode"]
    assert record["samples"] == 50
    worst = max(record["results"], key=lambda result: abs(result.worst))
    assert (worst.corner, worst.level, worst.worst, worst.sample, worst.outside) == ("ss", "0.2 V", 0.512, 3, 1)
    assert record["results"][0].error_span == (-0.056, 0.049)


def test_testmode_record_missing_fails(tmp_path):
    with pytest.raises(InputError, match="tester readout record .*testmode.md is missing"):
        records.read_testmode(tmp_path / "testmode.md", ["tt"])


def test_testmode_record_without_a_corner_fails(tmp_path):
    with pytest.raises(InputError, match="no result at ss_hot"):
        records.read_testmode(copied_testmode(tmp_path), ["tt", "ss", "ss_hot"])


def test_testmode_record_without_its_histogram_fails(tmp_path):
    with pytest.raises(InputError, match="datasheet_hist.png, which is missing"):
        records.read_testmode(copied_testmode(tmp_path, image=False), ["tt"])


def test_garbled_testmode_line_fails(tmp_path):
    path = copied_testmode(tmp_path)
    path.write_text(path.read_text().replace("+0.0460 mV", "+0.0460 V"))

    with pytest.raises(InputError, match="not in mV"):
        records.read_testmode(path, ["tt"])


def test_crossings_record():
    record = records.read_crossings(CASES / "datasheet_crossings.md")

    assert record["commands"][1] == "make crossings"
    assert record["corners"] == ["ff_hot"] and record["rows"] == 2 and record["failed"] == 0
    assert [row["Bench"] for row in record["missed"]] == ["settle"]
    assert record["headroom_short"] == [("out_nmos at 0.2 V out", "tt", "34"), ("out_nmos at 0.2 V out", "ff_hot", "6")]


@pytest.mark.parametrize("corners, phrase", [
    (["ff_hot", "ss_cold_typ"], "leave out (ff_hot, ss_cold_typ). Of its"),
    (["ff_hot", "ss_cold"], "leave out (ff_hot), and some of them again at ss_cold. Of its"),
])
def test_crossings_section_tells_a_locked_corner_apart(corners, phrase):
    record = records.read_crossings(CASES / "datasheet_crossings.md")
    record["corners"] = corners

    lines = datasheet.crossings_section(record, ["tt", "ss_hot", "ss_cold", "ff_cold"])

    assert phrase in lines[2]


def test_crossings_count_at_odds_with_table_fails(tmp_path):
    path = copy_with(tmp_path, CASES / "datasheet_crossings.md", "1 row figures missed", "0 row figures missed")

    with pytest.raises(InputError, match="counts 0 missed rows, its table holds 1"):
        records.read_crossings(path)


# configurations
def test_layout_in_an_included_configuration_labels_the_extracted_core(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/buffer.toml").write_text('[[cell]]\nname = "gb_core"\nlayout = "gb_core.gds"\n')
    (tmp_path / "own.toml").write_text('include = "signoff/buffer.toml"\n')
    run = tmp_path / "run"
    (run / "netlists").mkdir(parents=True)
    (run / "netlists/gb_core.spice").write_text("* gb_core, extracted by Magic\n")

    assert records.netlist_label(tmp_path, "own.toml", run) == "extracted core"

    (run / "netlists/gb_core.spice").write_text("* gb_core schematic\n")
    with pytest.raises(InputError, match="does not say that it was extracted"):
        records.netlist_label(tmp_path, "own.toml", run)


@pytest.mark.parametrize("cells, label", [
    (records.LEAVES, "six leaves extracted"),
    (("gigbuf",), "macro extracted"),
    (("gb_fold",), "extracted gb_fold"),
    (("gb_out", "gb_core"), "extracted gb_core, gb_out"),
])
def test_netlist_label_names_what_was_drawn(tmp_path, cells, label):
    entries = "".join(f'[[cell]]\nname = "{cell}"\nlayout = "{cell}.gds"\n' for cell in cells)
    (tmp_path / "own.toml").write_text(entries)
    run = tmp_path / "run"
    (run / "netlists").mkdir(parents=True)
    for cell in cells:
        (run / f"netlists/{cell}.spice").write_text(f"* {cell}, extracted by Magic\n")

    assert records.netlist_label(tmp_path, "own.toml", run) == label


def test_own_rows_follow_the_limits_and_are_marked(tmp_path):
    shutil.copy(LIMITS, tmp_path / "limits.toml")
    own = (CASES / "datasheet_power_down.toml").read_text().replace("tests/cases/datasheet_limits.toml", "limits.toml")
    (tmp_path / "buffer.toml").write_text(own)
    (tmp_path / "datasheet.toml").write_text('include = "buffer.toml"\n')

    corners, found = records.read_configuration(tmp_path, "buffer.toml")

    assert [corner["name"] for corner in corners] == CORNERS
    assert [(row.name, row.own) for row in found] == [
        ("dc_gain", False), ("settling", False), ("offset_3sigma", False), ("noise_10k", False),
        ("off_supply", True), ("off_leakage", True), ("wake", True), ("wake_excursion", True)]
    assert records.read_configuration(tmp_path, "datasheet.toml") == (corners, found)


def test_own_row_repeating_a_locked_one_fails(tmp_path):
    shutil.copy(LIMITS, tmp_path / "limits.toml")
    (tmp_path / "buffer.toml").write_text('include = "limits.toml"\n\n[[spec]]\nname = "settling"\n'
                                          'about = "Step"\nfigure = "settle.settle_us"\nmax = 2.0\nunit = "us"\n')

    with pytest.raises(InputError, match="give rows settling twice"):
        records.read_configuration(tmp_path, "buffer.toml")


def test_configuration_without_limits_fails(tmp_path):
    (tmp_path / "buffer.toml").write_text('[[bench]]\nname = "off"\ndeck = "bench/off.spice"\n')

    with pytest.raises(InputError, match="includes no limits file"):
        records.read_configuration(tmp_path, "buffer.toml")


# model decks
def test_model_deck_moves_the_source_and_loads_the_model():
    template = "title\n.include $ROOT/x.spice\nvsrc src 0 pwl(0 0.3 0.5u 0.3)\n.control\ntran 1n 5u\n.endc\n"
    corner = model_settle.Corner(name="tt", supply=".param vdd=3.3", parameters=".param model_a0=1e5")

    deck = model_settle.deck(template, corner, 0.2, 1.4, "/root", "/root/model.osdi")

    lines = deck.splitlines()
    assert lines[0].startswith("gigbuf Verilog-A model, 0.2 to 1.4 V")
    assert "vsrc src 0 pwl(0 0.2 0.5u 0.2 0.502u 1.4 3u 1.4 3.002u 0.2)" in lines
    assert ".include $ROOT/x.spice" not in lines
    assert lines.index("pre_osdi /root/model.osdi") == lines.index(".control") + 1
    assert lines[1:5] == [".param vdd=3.3", ".param model_a0=1e5", ".include /root/model/gb_amp.spice",
                          ".include /root/spice/gigbuf.spice"]


def test_model_pairs_cover_every_level_once():
    pairs = model_settle.pairs()

    assert len(pairs) == 10 and len(set(pairs)) == 10
    assert all(low < high for low, high in pairs)


def test_model_parameters_missing_one_fail(tmp_path):
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=3.3\n")
    (tmp_path / "parameters.spice").write_text(".param model_a0=1e5\n")
    wrapper = tmp_path / "gb_amp.spice"
    wrapper.write_text(".model m gigbuf_amp a0={model_a0} fp1={model_fp1}\n")

    with pytest.raises(InputError, match="lacks model_fp1"):
        model_settle.fitted_corner(tmp_path, "tt", wrapper)


# the generator
@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project tree with every sign-off run from the case files and nothing else."""
    (tmp_path / "signoff").mkdir()
    shutil.copy(LIMITS, tmp_path / "signoff/limits.toml")
    for name in ("gigbuf", *records.LEAVES, "gigbuf_macro"):
        cell = {"gigbuf": None, "gigbuf_macro": "gigbuf"}.get(name, name)
        drawn = f'[library]\ncells = ["{cell}"]\nlayout = "{cell}.gds"\n' if cell else ""
        (tmp_path / f"signoff/{name}.toml").write_text('include = "signoff/limits.toml"\n' + drawn)
        run = tmp_path / "build/signoff" / name
        (run / "spec").mkdir(parents=True)
        (run / "netlists").mkdir()
        if cell:
            (run / f"netlists/{cell}.spice").write_text(f"* {cell}, extracted by Magic\n")
        shutil.copy(VALUES, run / "spec/values.csv")
        shutil.copy(CASES / "datasheet_table.md", run / "spec/table.md")
        shutil.copy(CASES / "datasheet_report.json", run / "report.json")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr("sys.argv", ["datasheet.py", "--out", str(tmp_path / "doc")])
    return tmp_path, datasheet


@pytest.mark.parametrize("missing, message", [
    ("build/signoff/gigbuf/report.json", "sign-off report .*gigbuf/report.json is missing"),
    ("build/signoff/gb_core/spec/values.csv", "values file .*gb_core/spec/values.csv is missing"),
    ("build/signoff/gigbuf_macro/report.json", "sign-off report .*gigbuf_macro/report.json is missing"),
    ("doc/testmode.md", "tester readout record .*doc/testmode.md is missing"),
])
def test_generator_names_a_missing_input(project, capsys, missing, message):
    root, generator = project
    path = root / missing
    if path.exists():
        path.unlink()

    assert generator.main() == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (root / "doc/datasheet.md").exists()


# power-down rows
def power_down_source(names=("off_supply", "off_leakage", "wake", "wake_excursion")):
    _, found = records.read_configuration(ROOT, "tests/cases/datasheet_power_down.toml")
    values = records.read_values(CASES / "datasheet_power_down.csv")
    mine = [records.summarise(row, values, CORNERS) for row in found if row.name in names]
    run = datasheet.Run(label="sign-off", command="signoff run signoff/buffer.toml", netlist="extracted core", note="")
    statuses = {summary.row.name: "met" for summary in mine}
    return datasheet.Source(run=run, folder=CASES, summaries=mine, statuses=statuses)


def test_power_down_table():
    source = power_down_source()

    lines = datasheet.power_down_section({"buffer": source, "corner_names": CORNERS})

    start = lines.index("| Parameter | tt | ss | ss_hot | Unit | Limit | Status |")
    assert lines[start + 2:start + 6] == [
        "| Powered down, supply current (`off_supply`) | 0.012 | 0.0081 | 0.31 | uA | at most 1 | met |",
        "| Powered down, current into out (`off_leakage`) | 0.9 | 0.52 | 12.5 | nA | at most 100 | met |",
        "| Wake from en rising (`wake`) | 4.2 | 6.81 | 5.5 | us | at most 10 | met |",
        "| Output beyond its span on the way (`wake_excursion`) | 3.1 | 2.2 | 8.4 | mV | at most 100 | met |",
    ]
    assert any("It is longest at ss, 6.81 us." in line for line in lines)
    assert any("at most 8.4 mV beyond" in line and "(ss_hot)" in line for line in lines)
    assert any("`signoff run signoff/buffer.toml` with the extracted core" in line for line in lines)


def test_own_limit_is_marked_in_the_characteristics():
    source = power_down_source()
    wake = datasheet.summary_of(source, "wake")

    cells = datasheet.table_line(wake, source, CORNERS).strip("| ").split(" | ")

    assert cells[0] == "Wake from en rising (`wake`)"
    assert cells[6:9] == ["at most 10 (own)", "met", "extracted core"]


def test_power_down_without_the_wake_row_fails():
    source = power_down_source(names=("off_supply", "off_leakage"))

    with pytest.raises(InputError, match="has no row wake"):
        datasheet.power_down_section({"buffer": source, "corner_names": CORNERS})


# supply rejection
@pytest.fixture(scope="module")
def psrr_case(tmp_path_factory):
    """The divider deck run once, as signoff sim leaves a run: raw files and run.log."""
    run = tmp_path_factory.mktemp("psrr")
    result = subprocess.run(["ngspice", "-b", str(CASES / "datasheet_psrr.cir")], cwd=run,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    (run / "run.log").write_text(result.stdout)
    return run


@pytest.fixture
def psrr_run(psrr_case, tmp_path):
    """A psrr run folder with the case at two corners."""
    folder = tmp_path / "datasheet.sim.psrr"
    for corner in ("tt", "ss"):
        shutil.copytree(psrr_case, folder / "spec/psrr" / corner)
    return folder


def divider_psrr(hertz, load):
    case = {}
    for line in (CASES / "datasheet_psrr.cir").read_text().splitlines():
        if line.startswith(".param"):
            case.update((name, float(value)) for name, value in re.findall(r"(\w+)=(\S+)", line))
    top = case["r1"] / (1 + 2j * math.pi * hertz * case["r1"] * case["c1"])
    return 20 * math.log10(abs(1 + top / case[load]))


def test_supply_rejection_of_a_known_divider(psrr_run, tmp_path):
    points, traces = datasheet.supply_rejection(psrr_run, ["tt", "ss"])

    assert datasheet.rejection_table(points, ["tt", "ss"]) == [
        "| Corner | Mode | 1 kHz | 10 kHz | 100 kHz | 1 MHz | 10 MHz | 100 MHz |",
        "|---|---|---|---|---|---|---|---|",
        "| tt | normal | 60.0 | 60.0 | 57.0 | 40.0 | 20.0 | 3.0 |",
        "| tt | swapped | 38.5 | 38.5 | 35.5 | 18.5 | 2.3 | 0.0 |",
        "| ss | normal | 60.0 | 60.0 | 57.0 | 40.0 | 20.0 | 3.0 |",
        "| ss | swapped | 38.5 | 38.5 | 35.5 | 18.5 | 2.3 | 0.0 |",
    ]
    for mode, load in ((0, "r2_normal"), (1, "r2_swapped")):
        for _, hertz, _ in datasheet.PSRR_POINTS:
            assert points["tt", mode][hertz] == pytest.approx(divider_psrr(hertz, load), abs=0.01)
    assert datasheet.least_rejection(points, 1e3) == "38.5 dB (tt, swapped mode)"

    frequency, rejection = traces["ss", 0]
    assert (frequency[0], frequency[-1]) == pytest.approx((1e3, 200e6))
    picture = plots.supply_rejection(traces, tmp_path / "psrr.png", "divider")
    assert picture.read_bytes().startswith(b"\x89PNG")


def drop_line(path, start):
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith(start)))


def shift_printed(path, name, decibels):
    text = path.read_text()
    value = re.search(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)[1]
    path.write_text(text.replace(value, f"{float(value) + decibels:e}", 1))


def truncate(path):
    content = path.read_bytes()
    path.write_bytes(content[:len(content) // 2])


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "ss/run.log").unlink(), "supply rejection log .*ss/run.log is missing"),
    (lambda run: (run / "tt/psrr_m1.raw").unlink(), "tt/psrr_m1.raw: no such file"),
    (lambda run: truncate(run / "tt/psrr_m0.raw"), "psrr_m0.raw: truncated"),
    (lambda run: drop_line(run / "ss/run.log", "psrr_10meg_m1"), "prints no psrr_10meg_m1"),
    (lambda run: shift_printed(run / "tt/run.log", "psrr_1meg_m0", 1.0), "prints psrr_1meg_m0 = 40.958"),
    (lambda run: (run / "ss/run.log").write_text("psrr_1k_m0 = nan\n"), "no finite number"),
], ids=["no log", "no raw file", "truncated raw file", "point not printed", "printed at odds with the curve",
        "garbled log"])
def test_damaged_supply_rejection_run_fails(psrr_run, damage, message):
    damage(psrr_run / "spec/psrr")

    with pytest.raises(InputError, match=message):
        datasheet.supply_rejection(psrr_run, ["tt", "ss"])


def test_supply_rejection_at_a_corner_not_run_fails(psrr_run):
    with pytest.raises(InputError, match="ss_hot/run.log is missing"):
        datasheet.supply_rejection(psrr_run, ["tt", "ss", "ss_hot"])


@pytest.mark.parametrize("script, message", [
    ("echo 'signoff: no bench psrr' >&2; exit 2", "exited with 2: signoff: no bench psrr"),
    ("exit 0", "exited with 0"),
], ids=["failed", "left no run"])
def test_failed_psrr_simulation_fails(tmp_path, monkeypatch, script, message):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "signoff").write_text(f"#!/bin/sh\n{script}\n")
    (bin_folder / "signoff").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)

    with pytest.raises(InputError, match=message):
        datasheet.simulate("psrr", ["tt"], False, "supply rejection")


@pytest.mark.parametrize("benches, sentence", [
    (["off", "leakage", "wake", "settle"], None),
    (["settle"], "does not run the `off`, `leakage` and `wake` benches, so those rows"),
    (["settle", "wake"], "does not run the `off` and `leakage` benches, so those rows are given at the locked corners"),
    (["off", "leakage"], "does not run the `wake` bench, so its row is given at the locked corners"),
])
def test_power_down_benches_missing_from_the_crossings_are_named(benches, sentence):
    lines = datasheet.not_covered(power_down_source(), {"benches": benches})

    assert ("does not run" in lines[2]) == (sentence is not None)
    assert sentence is None or sentence in lines[2]


def test_wake_curve_picks_each_input_level_once(tmp_path, monkeypatch):
    subprocess.run(["ngspice", "-b", str(CASES / "wake_sequence.cir")], cwd=tmp_path, capture_output=True,
                   check=True, timeout=60)
    titles = []
    monkeypatch.setattr(plots, "save", lambda figure, path: titles.extend(
        axis.get_title() for axis in figure.axes) or path)

    plots.wake_curve(tmp_path / "wake.raw", tmp_path / "wake.png", "sequence")

    assert titles == ["0.2 V in", "1.0 V in, slow en"]


def test_wake_curve_rejects_a_record_without_its_traces(tmp_path):
    subprocess.run(["ngspice", "-b", str(CASES / "wake_sequence.cir")], cwd=tmp_path, capture_output=True,
                   check=True, timeout=60)
    raw = tmp_path / "wake.raw"
    raw.write_bytes(raw.read_bytes().replace(b"v(load)", b"v(lost)"))

    with pytest.raises(InputError, match="no trace v\\(load\\)"):
        plots.wake_curve(raw, tmp_path / "wake.png", "sequence")
