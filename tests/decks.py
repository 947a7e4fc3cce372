"""Test decks of tests/cases, run by ngspice, and the measurement entries run on their output."""

import re
import subprocess
import sys
from pathlib import Path

from measure.figures import FIGURE, figure_lines, figures  # noqa: F401

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def simulate(deck, directory, output=None):
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=directory,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return Path(directory) / output if output else None


def parameters(deck):
    found = {}
    for line in (CASES / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name] = float(value)
    return found


def printed(result):
    """The figures of an entry run that printed nothing else."""
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert len(found) == len(result.stdout.splitlines()), result.stdout
    return found


def entry(module, *arguments, env=None):
    return subprocess.run([sys.executable, "-m", module, *map(str, arguments)], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env=env)
