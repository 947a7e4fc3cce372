"""ngspice runs of the characterization decks and the tables they write."""

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from string import Template

import numpy as np

HERE = Path(__file__).resolve().parent

DEVICES = ("nmos", "pmos")
WIDTH_UM = 10.0

RUN_TIMEOUT_S = 120

ERROR_PATTERN = re.compile(
    r"error|abort|too small|singular|unknown model|no such|not found|can't find|cannot|failed",
    re.IGNORECASE,
)


class CharacterizationError(Exception):
    pass


def run_deck(paths, folder, template, fields, outputs):
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    text = (HERE / template).read_text()
    deck = Template(text).substitute(models=paths["models"], library=paths["library"], **fields)
    (folder / "deck.cir").write_text(deck)

    # ngspice reads .spiceinit from the working directory, so each run folder gets its own
    spiceinit = "".join(f"osdi '{path}'\n" for path in paths["osdi"])
    (folder / ".spiceinit").write_text(spiceinit)

    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.cir"],
            cwd=folder,
            capture_output=True,
            text=True,
            timeout=RUN_TIMEOUT_S,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CharacterizationError(f"{folder.name}: ngspice did not finish ({error})")
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)

    problems = [line.strip() for line in log.splitlines() if ERROR_PATTERN.search(line)]
    if result.returncode != 0 or problems:
        detail = "; ".join(problems[:3]) or f"exit code {result.returncode}"
        raise CharacterizationError(f"{folder.name}: ngspice failed: {detail}")
    for name in outputs:
        if not (folder / name).is_file():
            raise CharacterizationError(f"{folder.name}: ngspice wrote no {name}")
    return folder


def run_all(tasks, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_deck, *task) for task in tasks]
        return [future.result() for future in futures]


def read_table(path):
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        try:
            values = [float(item) for item in line.split()]
        except ValueError:
            raise CharacterizationError(f"{path}:{number}: cannot parse '{line.strip()}'")
        if len(values) != len(names):
            raise CharacterizationError(f"{path}:{number}: {len(values)} values for {len(names)} names")
        rows.append(values)
    if not rows:
        raise CharacterizationError(f"{path}: no data")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(names)}


def column(table, name, path):
    key = name.lower()
    if key not in table:
        raise CharacterizationError(f"{path}: no column {name}")
    return table[key]


def vector(flavour, instance, device, param):
    return f"@n.{instance}.{flavour.model(device)}[{param}]"


def bias(flavour, device, vgs, vds):
    """Gate and drain node voltages for a bias given in magnitudes, with the PMOS source at the top rail."""
    if device == "nmos":
        return vgs, vds
    return flavour.rail - vgs, flavour.rail - vds
