"""ngspice in batch mode for command benches, one thread, figures read back from its log."""

import os
import re
import subprocess
import tomllib
from pathlib import Path

from measure.figures import FigureError, figures

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# the kit's corner section names at the typical corner
TYPICAL_SECTIONS = {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt"}


class SpiceError(RuntimeError):
    pass


def typical_corner(limits="signoff/gigbuf.limits.toml"):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle)["corner"]
    for corner in corners:
        if corner["name"] == "tt":
            return corner
    raise SpiceError(f"{limits} has no corner named tt")


def typical_header(header_text, limits="signoff/gigbuf.limits.toml"):
    """The corner's header with every kit section, the temperature and vdd moved to tt."""
    corner = typical_corner(limits)
    lines = []
    for line in header_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".lib" and len(words) == 3:
            kind = words[2].split("_")[0].lower()
            if kind not in TYPICAL_SECTIONS:
                raise SpiceError(f"unknown kit section in the header: {line}")
            mismatch = "_mismatch" if words[2].lower().endswith("_mismatch") else ""
            line = f"{words[0]} {words[1]} {TYPICAL_SECTIONS[kind]}{mismatch}"
        elif words and words[0].lower() == ".temp":
            line = f".temp {corner['temp']}"
        elif line.lower().startswith(".param vdd="):
            line = f".param vdd={corner['vdd']}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name):
    """Write NAME.sp in FOLDER, run it, and return the figures it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {kit / lib}" for lib in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / f"{name}.sp").write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}, see {folder / (name + '.log')}")
    for line in log.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "gmin" not in line.lower():
            raise SpiceError(f"{name}: {line.strip()}")
    try:
        return figures(log)
    except FigureError as error:
        raise SpiceError(f"{name}: {error}, see {folder / (name + '.log')}") from None
