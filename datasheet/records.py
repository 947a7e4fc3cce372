"""Reading the sign-off runs and the generated records that the datasheet quotes."""

import csv
import hashlib
import json
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"

# "96.03925 dB (at least 75) at ss_hot vout=0.3; 12 values from 96.039 to 105.35"
WORST_TEXT = re.compile(r"^(?P<worst>\S+) .*?\) at (?P<where>[^;]+?)"
                        r"(?:; (?P<count>\d+) values from (?P<least>\S+) to (?P<greatest>[^,\s]+)(?:, \d+ outside)?)?$")
STRETCH_NOTE = re.compile(r"^stretch row (?P<name>\w+), (?P<status>met|missed)[^:]*: (?P<text>.+)$")
SPAN = re.compile(r"^(?P<low>[-+]?[0-9.eE+-]+) to (?P<high>[-+]?[0-9.eE+-]+) (?P<unit>\S+)$")
CROSSINGS_SUMMARY = re.compile(r"(\d+) row figures missed and (\d+) runs failed")


class InputError(RuntimeError):
    """An input of the datasheet that is missing, unreadable or at odds with another."""


@dataclass(frozen=True)
class Row:
    name: str
    about: str
    figure: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: tuple
    at: dict
    samples: int
    statistic: str
    stretch: bool
    own: bool = False

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def margin(self, value):
        """Distance from value to the nearer bound, negative when outside."""
        distances = []
        if self.minimum is not None:
            distances.append(value - self.minimum)
        if self.maximum is not None:
            distances.append(self.maximum - value)
        return min(distances)

    def holds(self, value):
        return self.margin(value) >= 0


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Summary:
    row: Row
    values: tuple
    count: int
    least: Value
    greatest: Value
    typical: Value
    worst: Value

    @property
    def met(self):
        return self.row.holds(self.worst.value)


# plain files

def read_text(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{what} {path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{what} {path} cannot be read ({error})") from None
    if not text.strip():
        raise InputError(f"{what} {path} is empty")
    return text


def read_toml(path, what):
    try:
        return tomllib.loads(read_text(path, what))
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{what} {path} is not valid TOML ({error})") from None


def read_json(path, what):
    try:
        return json.loads(read_text(path, what))
    except json.JSONDecodeError as error:
        raise InputError(f"{what} {path} is not valid JSON ({error})") from None


def sha256(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# limits and configurations

def read_limits(path):
    """The corners (as dicts) and the rows of a limits file."""
    limits = read_toml(path, "limits file")
    corners = limits.get("corner")
    specs = limits.get("spec")
    if not corners or not specs:
        raise InputError(f"limits file {path} has no [[corner]] or no [[spec]]")
    return corners, rows_of(specs, corners, path)


def read_configuration(root, config):
    """Corners and rows of a configuration and of the files it includes, the limits file's rows first.

    The innermost file holds the specification's limits. Rows written in the files that
    include it are the project's own.
    """
    root = Path(root)
    files = []
    name = config
    while name:
        if name in (known for known, _ in files):
            raise InputError(f"configuration {config} includes {name} twice")
        settings = read_toml(root / name, "configuration")
        files.insert(0, (name, settings))
        name = settings.get("include")
    if len(files) < 2:
        raise InputError(f"configuration {config} includes no limits file")
    corners = [corner for _, settings in files for corner in settings.get("corner", [])]
    if not corners or not files[0][1].get("spec"):
        raise InputError(f"limits file {root / files[0][0]} has no [[corner]] or no [[spec]]")
    rows = []
    for index, (name, settings) in enumerate(files):
        rows += rows_of(settings.get("spec", []), corners, root / name, own=index > 0)
    repeated = sorted({row.name for row in rows if [other.name for other in rows].count(row.name) > 1})
    if repeated:
        raise InputError(f"configuration {config} and its includes give rows {', '.join(repeated)} twice")
    return corners, rows


def rows_of(specs, corners, path, own=False):
    names = [corner["name"] for corner in corners]
    if TYPICAL not in names:
        raise InputError(f"limits file {path} has no corner named {TYPICAL}")
    rows = []
    for spec in specs:
        try:
            row = Row(name=spec["name"], about=spec["about"], figure=spec["figure"], unit=spec.get("unit", ""),
                      minimum=spec.get("min"), maximum=spec.get("max"),
                      corners=tuple(spec.get("corners", names)), at=dict(spec.get("at", {})),
                      samples=int(spec.get("samples", 0)), statistic=spec.get("statistic", ""),
                      stretch=bool(spec.get("stretch", False)), own=own)
        except KeyError as error:
            raise InputError(f"limits file {path}: a [[spec]] has no {error.args[0]}") from None
        if row.minimum is None and row.maximum is None:
            raise InputError(f"limits file {path}: row {row.name} has neither min nor max")
        unknown = [corner for corner in row.corners if corner not in names]
        if unknown:
            raise InputError(f"limits file {path}: row {row.name} names unknown corners {unknown}")
        rows.append(row)
    return rows


LEAVES = ("gb_bias", "gb_tmctl", "gb_core", "gb_fold", "gb_abctl", "gb_out")


def drawn_cells(root, config):
    """Cells that a configuration simulates from their layout, from [[cell]] and [library], includes too."""
    settings = read_toml(Path(root) / config, "configuration")
    drawn = {cell["name"] for cell in settings.get("cell", []) if "layout" in cell}
    library = settings.get("library", {})
    if "layout" in library:
        drawn.update(library.get("cells", []))
    if "include" in settings:
        drawn.update(drawn_cells(root, settings["include"]))
    return sorted(drawn)


def netlist_label(root, config, run_folder, schematic=False):
    """'schematic' or 'extracted core', from the configuration, checked against the run's netlists.

    signoff writes 'schematic' in values.csv whenever any block is a schematic, so the
    configuration decides, and the run folder must hold the extracted netlist it names.
    """
    drawn = [] if schematic else drawn_cells(root, config)
    netlists = Path(run_folder) / "netlists"
    for cell in drawn:
        extracted = netlists / f"{cell}.spice"
        first = read_text(extracted, f"extracted netlist of {cell}").splitlines()[0]
        if "extracted" not in first.lower():
            raise InputError(f"{extracted} does not say that it was extracted (first line {first!r})")
    if schematic:
        layouts = [path for path in netlists.glob("*.spice") if not path.name.endswith(".schematic.spice")]
        if layouts:
            raise InputError(f"{run_folder} was run on the schematic but holds {layouts[0].name}")
    if not drawn:
        return "schematic"
    if drawn == ["gb_core"]:
        return "extracted core"
    if drawn == sorted(LEAVES):
        return "six leaves extracted"
    if drawn == ["gigbuf"]:
        return "macro extracted"
    return "extracted " + ", ".join(drawn)


# values.csv, table.md and report.json

def read_values(path):
    text = read_text(path, "values file")
    lines = list(csv.reader(text.splitlines()))
    if lines[0] != VALUE_COLUMNS:
        raise InputError(f"values file {path}: columns {lines[0]}, expected {VALUE_COLUMNS}")
    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise InputError(f"values file {path} line {number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
        row, where, value, unit, netlist = fields
        try:
            number_value = float(value)
        except ValueError:
            raise InputError(f"values file {path} line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise InputError(f"values file {path} line {number}: value {value}")
        values.append(Value(row=row, where=where, value=number_value, unit=unit, netlist=netlist))
    if not values:
        raise InputError(f"values file {path} holds no value")
    return values


def corner_of(where, corners):
    """The corner that a 'where' text begins with, the longest name first (ss_hot before ss)."""
    for name in sorted(corners, key=len, reverse=True):
        if where == name or where.startswith(name + " ") or where.startswith(name + ","):
            return name
    raise InputError(f"'{where}' names none of the corners {', '.join(corners)}")


def nearest_limit(values, row):
    return min(values, key=lambda value: row.margin(value.value))


def summarise(row, values, corners, typical=TYPICAL):
    """Least, greatest, worst and typical value of one row; typical is the tt value nearest the limit."""
    mine = [value for value in values if value.row == row.name]
    if not mine:
        raise InputError(f"no value for row {row.name}")
    units = {value.unit for value in mine}
    if units != {row.unit}:
        raise InputError(f"row {row.name}: unit {row.unit!r} in the limits, {sorted(units)} in the values")
    seen = {corner_of(value.where, corners) for value in mine}
    missing = [corner for corner in row.corners if corner not in seen]
    if missing:
        raise InputError(f"row {row.name}: no value at {', '.join(missing)}")
    if row.samples:
        expected = (2 if row.statistic == "3sigma" else row.samples) * math.prod(len(points) for points in row.at.values())
        for corner in row.corners:
            found = sum(corner_of(value.where, corners) == corner for value in mine)
            if found != expected:
                raise InputError(f"row {row.name}: {found} values at {corner}, expected {expected} from "
                                 f"{row.samples} samples")
    at_typical = [value for value in mine if corner_of(value.where, corners) == typical]
    if not at_typical:
        raise InputError(f"row {row.name}: no value at {typical}")
    return Summary(row=row, values=tuple(mine), count=len(mine), least=min(mine, key=lambda value: value.value),
                   greatest=max(mine, key=lambda value: value.value),
                   typical=nearest_limit(at_typical, row), worst=nearest_limit(mine, row))


def read_table(path):
    """The rows of a spec/table.md as dicts keyed by its header."""
    lines = [line for line in read_text(path, "spec table").splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise InputError(f"spec table {path} has no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise InputError(f"spec table {path}: {len(cells)} cells in {line!r}, expected {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def close(printed, value):
    # signoff prints five significant digits in its texts
    return math.isclose(float(printed), value, rel_tol=2e-4, abs_tol=1e-12)


def check_table(path, summaries):
    """Match each summary, in order, to its line of table.md, and return each line's Status text."""
    lines = read_table(path)
    if len(lines) != len(summaries):
        raise InputError(f"spec table {path} has {len(lines)} rows, the values give {len(summaries)}")
    statuses = {}
    for line, summary in zip(lines, summaries):
        if line.get("Row") != summary.row.about:
            raise InputError(f"spec table {path}: row {line.get('Row')!r} where {summary.row.about!r} belongs")
        try:
            agrees = close(line["Least"], summary.least.value) and close(line["Greatest"], summary.greatest.value)
        except (KeyError, ValueError):
            raise InputError(f"spec table {path}: no readable Least and Greatest for {summary.row.name}") from None
        if not agrees:
            raise InputError(f"spec table {path}: {summary.row.name} spans {line['Least']} to {line['Greatest']}, "
                             f"the values {summary.least.value:.5g} to {summary.greatest.value:.5g}")
        statuses[summary.row.name] = line["Status"]
        if ("missed" in line["Status"]) == summary.met:
            raise InputError(f"spec table {path}: {summary.row.name} is '{line['Status']}', the values say "
                             f"{'met' if summary.met else 'missed'}")
    return statuses


def check_worst_text(text, summary, source):
    """Compare signoff's text of a row with the summary taken from the values."""
    match = WORST_TEXT.match(text)
    if not match:
        raise InputError(f"{source}: cannot read the text of {summary.row.name}: {text!r}")
    count = int(match["count"] or 1)
    # signoff may name another of several equal values as the worst
    wheres = {value.where for value in summary.values if close(match["worst"], value.value)}
    checks = [count == summary.count, close(match["worst"], summary.worst.value), match["where"] in wheres]
    if match["count"]:
        checks += [close(match["least"], summary.least.value), close(match["greatest"], summary.greatest.value)]
    if not all(checks):
        raise InputError(f"{source}: {summary.row.name} reads {text!r}, the values give {summary.count} values, "
                         f"worst {summary.worst.value:.6g} at {summary.worst.where}")


def read_report(path, summaries):
    """The verdict, and each row's status from the report, checked against the summaries."""
    report = read_json(path, "sign-off report")
    for key in ("verdict", "figures", "checks"):
        if key not in report:
            raise InputError(f"sign-off report {path} has no {key}")
    spec = report["checks"].get("spec")
    if not spec or "items" not in spec:
        raise InputError(f"sign-off report {path} has no spec check with items")
    items = {item["name"]: item for item in spec["items"]}
    stretch = {}
    for note in spec.get("notes", []):
        match = STRETCH_NOTE.match(note)
        if match:
            stretch[match["name"]] = match

    statuses = {}
    for summary in summaries:
        name = summary.row.name
        if summary.row.stretch:
            if name not in stretch:
                raise InputError(f"sign-off report {path} has no note on stretch row {name}")
            met, text = stretch[name]["status"] == "met", stretch[name]["text"]
        else:
            if name not in items:
                raise InputError(f"sign-off report {path} has no item for row {name}")
            met, text = items[name]["status"] == "pass", items[name]["text"]
        check_worst_text(text, summary, f"sign-off report {path}")
        if met != summary.met:
            raise InputError(f"sign-off report {path}: {name} is {'met' if met else 'missed'} there, "
                             f"the values say {'met' if summary.met else 'missed'}")
        statuses[name] = "met" if met else "missed"
    return report, statuses


def stale_inputs(report, root):
    """Files recorded by a sign-off run that have changed or gone since."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = Path(root) / name
        if not path.is_file() or sha256(path) != digest:
            changed.append(name)
    return changed


# generated records

def markdown_table(lines, first_cells, source):
    """Rows of the first table whose header begins with first_cells, as dicts."""
    for start, line in enumerate(lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[:len(first_cells)] == first_cells:
            header = cells
            break
    else:
        raise InputError(f"{source} has no table beginning with {' | '.join(first_cells)}")
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise InputError(f"{source}: {len(cells)} cells in {line!r}, expected {len(header)}")
        rows.append(dict(zip(header, cells)))
    if not rows:
        raise InputError(f"{source}: the table beginning with {' | '.join(first_cells)} is empty")
    return rows


def generating_commands(lines, source):
    """The quoted commands of the 'Generated by' line, which comes before the first section."""
    for line in lines:
        if line.startswith("Generated by"):
            commands = re.findall(r"`([^`]+)`", line)
            if commands:
                return commands
        if line.startswith("## "):
            break
    raise InputError(f"{source} does not say which command generated it")


def millivolts(text, source):
    number, _, unit = text.partition(" ")
    try:
        value = float(number)
    except ValueError:
        raise InputError(f"{source}: {text!r} is not a number") from None
    if unit != "mV":
        raise InputError(f"{source}: {text!r} is not in mV")
    return value


def span_mv(text, source):
    match = SPAN.match(text)
    if not match or match["unit"] != "mV":
        raise InputError(f"{source}: {text!r} is not a span in mV")
    return float(match["low"]), float(match["high"])


@dataclass(frozen=True)
class Readback:
    corner: str
    level: str
    worst: float
    sample: int
    error_span: tuple
    offset_span: tuple
    outside: int


def read_testmode(path, corners):
    """Generating command, samples a corner, result lines and histogram of the tester readout record."""
    source = f"tester readout record {path}"
    text = read_text(path, "tester readout record")
    lines = text.splitlines()
    commands = generating_commands(lines, source)
    samples = re.search(r"with (\d+) fixed-seed mismatch samples", text)
    if not samples:
        raise InputError(f"{source} does not say how many samples it ran")
    results = []
    for line in markdown_table(lines, ["Corner", "Input", "Worst readback error"], source):
        try:
            results.append(Readback(corner=line["Corner"], level=line["Input"],
                                    worst=millivolts(line["Worst readback error"], source),
                                    sample=int(line["Sample"]),
                                    error_span=span_mv(line["Readback error, 3-sigma"], source),
                                    offset_span=span_mv(line["Offset, 3-sigma"], source),
                                    outside=int(line["Outside"])))
        except (KeyError, ValueError) as error:
            raise InputError(f"{source}: unreadable result line {line} ({error})") from None
    missing = [corner for corner in corners if corner not in {result.corner for result in results}]
    if missing:
        raise InputError(f"{source} has no result at {', '.join(missing)}")
    image = re.search(r"!\[[^\]]*\]\(([^)]+\.png)\)", text)
    if not image:
        raise InputError(f"{source} shows no histogram")
    histogram = Path(path).parent / image[1]
    if not histogram.is_file():
        raise InputError(f"{source} shows {image[1]}, which is missing")
    return {"commands": commands, "samples": int(samples[1]), "results": results, "histogram": histogram}


def read_crossings(path):
    """Corners, benches, row counts, failures and headroom misses of the range crossings record."""
    source = f"range crossings record {path}"
    text = read_text(path, "range crossings record")
    lines = text.splitlines()
    commands = generating_commands(lines, source)
    rows = markdown_table(lines, ["Corner", "Bench", "Blocks", "Row"], source)
    summary = CROSSINGS_SUMMARY.search(text)
    if not summary:
        raise InputError(f"{source} has no line counting the missed rows and failed runs")
    missed = [row for row in rows if "missed" in row["Status"]]
    if len(missed) != int(summary[1]):
        raise InputError(f"{source} counts {summary[1]} missed rows, its table holds {len(missed)}")

    headroom = markdown_table(lines, ["Device"], source)
    corners = [key for key in headroom[0] if key != "Device"]
    short = [(line["Device"], corner, line[corner].rstrip("*")) for line in headroom for corner in corners
             if line[corner].endswith("*")]
    return {
        "commands": commands,
        "corners": list(dict.fromkeys(row["Corner"] for row in rows)),
        "benches": list(dict.fromkeys(row["Bench"] for row in rows)),
        "rows": len(rows),
        "missed": missed,
        "failed": int(summary[2]),
        "headroom_corners": corners,
        "headroom_devices": len(headroom),
        "headroom_short": short,
    }
