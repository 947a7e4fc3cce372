"""Shared command-line handling of the measurement entries."""

import math
import os
import sys
from pathlib import Path


def run_directory(arguments):
    if len(arguments) > 1:
        raise ValueError(f"expected one argument, RUN_DIR, got {len(arguments)}")
    if arguments:
        directory = arguments[0]
    else:
        directory = os.environ.get("SIGNOFF_DIR", "")
        if not directory:
            raise ValueError("no RUN_DIR given and SIGNOFF_DIR is not set")
    path = Path(directory)
    if not path.is_dir():
        raise ValueError(f"{path}: no such run directory")
    return path


def main(program, measure, arguments=None):
    """Print the figures of measure(RUN_DIR), or only an error and return 1."""
    arguments = sys.argv[1:] if arguments is None else list(arguments)
    try:
        figures = measure(run_directory(arguments))
        lines = []
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} came out as {value}")
            lines.append(f"{name} = {value:.6g}")
    except Exception as error:
        # Catch everything, because a crash must fail the row with a message just as a bad file does.
        reason = str(error) if isinstance(error, ValueError) else f"{type(error).__name__}: {error}"
        print(f"{program}: error: {' '.join(reason.split())}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
