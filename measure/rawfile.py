"""Checked reading of ngspice raw files."""

import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(ValueError):
    """A raw file that cannot be trusted, with the reason in one line."""


# Plots whose first variable is a plain vector rather than a sweep
NO_SCALE = ("operating point", "transfer function", "integrated noise")

DATA_MARKERS = (b"Binary:\n", b"Values:\n")
KEY = re.compile(r"[A-Za-z][A-Za-z0-9. ]*$")
PRINTABLE = re.compile(r"[\t\x20-\x7e\x80-\U0010ffff]*$")


@dataclass(frozen=True)
class Header:
    text: str
    plotname: str
    complex: bool
    binary: bool
    points: int
    names: tuple


def read(path, traces):
    """Return the named traces and the plot's sweep as float or complex arrays.

    Keys are lower case. Every problem with the file raises RawFileError.
    """
    path = Path(path)
    if isinstance(traces, str):
        traces = [traces]
    traces = [str(name) for name in traces]
    if not traces:
        raise RawFileError(f"{path}: no trace asked for")

    content = load(path)
    header, body = split(path, content)
    check_body(path, header, body)

    wanted = {}
    for name in traces:
        indices = [i for i, known in enumerate(header.names) if known.lower() == name.lower()]
        if not indices:
            listed = ", ".join(header.names[:8]) + (", ..." if len(header.names) > 8 else "")
            raise RawFileError(f"{path}: no trace {name} (the file holds {listed})")
        wanted[name.lower()] = indices
    has_scale = header.plotname.lower() not in NO_SCALE
    if has_scale:
        wanted.setdefault(header.names[0].lower(), [0])

    waves = read_waves(path, header, body)

    result = {}
    for key, indices in wanted.items():
        first = waves[indices[0]]
        for other in indices[1:]:
            if not np.array_equal(waves[other], first):
                raise RawFileError(f"{path}: trace {key} appears twice with different data")
        result[key] = first
    return result


def load(path):
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such file") from None
    except IsADirectoryError:
        raise RawFileError(f"{path}: is a directory, not a raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from None
    if not content:
        raise RawFileError(f"{path}: empty file")
    return content


def split(path, content):
    """Parse the header and return it with the undecoded data section."""
    ends = [content.find(b"\n" + marker) for marker in DATA_MARKERS]
    ends = [end for end in ends if end >= 0]
    if not ends:
        raise RawFileError(f"{path}: truncated or garbled header, no Binary: or Values: line")
    end = min(ends) + 1
    marker = content[end:end + 8]
    body = content[end + 8:]

    try:
        text = content[:end].decode("utf-8")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled header, it is not text") from None
    lines = text.split("\n")[:-1]
    if not lines or not lines[0].startswith("Title:"):
        raise RawFileError(f"{path}: garbled header, it does not begin with a Title: line")
    for number, line in enumerate(lines, start=1):
        if not PRINTABLE.match(line):
            raise RawFileError(f"{path}: garbled header, unprintable bytes on line {number}")

    # Key lines
    fields = {}
    variables_at = None
    for number, line in enumerate(lines):
        if line == "Variables:":
            variables_at = number
            break
        key, colon, value = line.partition(":")
        if not colon or not KEY.match(key):
            raise RawFileError(f"{path}: garbled header line {number + 1}: {line[:40]!r}")
        fields.setdefault(key, value.strip())
    if variables_at is None:
        raise RawFileError(f"{path}: garbled header, no Variables: line")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise RawFileError(f"{path}: garbled header, no {key}: line")

    count = header_count(path, fields, "No. Variables")
    points = header_count(path, fields, "No. Points")
    flags = fields["Flags"].lower().split()
    if ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{path}: garbled header, Flags: {fields['Flags']!r} is neither real nor complex")

    # Variable lines
    listed = lines[variables_at + 1:]
    if len(listed) != count:
        raise RawFileError(f"{path}: garbled header, {len(listed)} variables listed for No. Variables: {count}")
    names = []
    for index, line in enumerate(listed):
        columns = line.split("\t")
        if len(columns) < 4 or columns[0] != "" or columns[1] != str(index) or not columns[2] or not columns[3]:
            raise RawFileError(f"{path}: garbled variable line {index}: {line[:40]!r}")
        names.append(columns[2])

    header = Header(text=text, plotname=fields["Plotname"], complex="complex" in flags,
                    binary=marker == DATA_MARKERS[0], points=points, names=tuple(names))
    return header, body


def header_count(path, fields, key):
    value = fields[key]
    if not value.isdigit() or int(value) == 0:
        raise RawFileError(f"{path}: garbled header, {key}: {value!r} is not a positive count")
    return int(value)


def check_body(path, header, body):
    """Count the points in the data section against No. Points."""
    if header.binary:
        record = len(header.names) * (16 if header.complex else 8)
        expected = header.points * record
        if len(body) < expected:
            raise RawFileError(f"{path}: truncated, {len(body) // record} of {header.points} points "
                               f"({len(body)} of {expected} data bytes)")
        extra = body[expected:]
    else:
        extra = check_values(path, header, body)
    if extra.strip():
        if extra.lstrip().startswith(b"Title:"):
            raise RawFileError(f"{path}: holds more than one plot, write one analysis per raw file")
        raise RawFileError(f"{path}: garbled, {len(extra)} stray bytes after the last point")


def check_values(path, header, body):
    """Check every token of an ascii data section and return what follows it."""
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled data, the Values: section is not ascii") from None
    tokens = text.split()
    per_point = len(header.names) + 1
    complete = min(len(tokens) // per_point, header.points)
    if not text.endswith("\n"):
        raise RawFileError(f"{path}: truncated in the middle of a line, {complete} of {header.points} points")

    for point in range(complete):
        row = tokens[point * per_point:(point + 1) * per_point]
        if row[0] != str(point):
            raise RawFileError(f"{path}: garbled data, {row[0][:20]!r} where point index {point} belongs")
        for token in row[1:]:
            if not is_number(token, header.complex):
                raise RawFileError(f"{path}: garbled data at point {point}: {token[:20]!r}")
    if complete < header.points:
        raise RawFileError(f"{path}: truncated, {complete} of {header.points} points")

    used = complete * per_point
    if used == len(tokens):
        return b""
    return " ".join(tokens[used:]).encode()


def is_number(token, complex_value):
    parts = token.split(",")
    if len(parts) != (2 if complex_value else 1):
        return False
    try:
        for part in parts:
            float(part)
    except ValueError:
        return False
    return True


def read_waves(path, header, body):
    """Read every variable through spicelib, by position in the header."""
    # spicelib keys its record by trace name and fails on a repeated one. An
    # operating point written from a list repeats its first vector as the scale,
    # so repeated names are made unique in a private copy before reading.
    unique = [f"{name}#{index}" if header.names.index(name) != index else name
              for index, name in enumerate(header.names)]
    try:
        if unique == list(header.names):
            raw = RawRead(path, traces_to_read="*", dialect="ngspice", verbose=False)
            waves = [np.array(raw.get_wave(name)) for name in unique]
        else:
            with tempfile.TemporaryDirectory() as scratch:
                copy = Path(scratch) / path.name
                copy.write_bytes(renamed(header, unique) + body)
                raw = RawRead(copy, traces_to_read="*", dialect="ngspice", verbose=False)
                waves = [np.array(raw.get_wave(name)) for name in unique]
    except Exception as error:
        reason = str(error).strip().splitlines()
        reason = reason[0] if reason else type(error).__name__
        raise RawFileError(f"{path}: spicelib cannot read it ({reason})") from None

    for name, wave in zip(header.names, waves):
        if wave.shape != (header.points,):
            raise RawFileError(f"{path}: trace {name} has {wave.size} points, the header says {header.points}")
        if not np.all(np.isfinite(wave)):
            where = int(np.flatnonzero(~np.isfinite(wave))[0])
            raise RawFileError(f"{path}: trace {name} holds {wave[where]} at point {where}")
    return waves


def renamed(header, unique):
    lines = header.text.split("\n")
    start = lines.index("Variables:") + 1
    for index, name in enumerate(unique):
        columns = lines[start + index].split("\t")
        columns[2] = name
        lines[start + index] = "\t".join(columns)
    marker = DATA_MARKERS[0] if header.binary else DATA_MARKERS[1]
    return "\n".join(lines).encode("utf-8") + marker
