"""Model, OSDI and mismatch files of the IHP SG13G2 kit under PDK_ROOT."""

import json
import os
import re
from pathlib import Path

from char.spice import DEVICES, CharacterizationError


def paths(flavour):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacterizationError("PDK_ROOT is not set")
    tech = Path(root) / "ihp-sg13g2" / "libs.tech"
    models = tech / "ngspice" / "models"
    found = {
        "models": models,
        "library": flavour.library,
        "osdi": [tech / "ngspice" / "osdi" / name for name in ("psp103.osdi", "psp103_nqs.osdi")],
        "mismatch": models / flavour.mismatch_file,
        "pcells": tech / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json",
    }
    needed = [models / flavour.library, found["mismatch"], found["pcells"], *found["osdi"]]
    for path in needed:
        if not path.is_file():
            raise CharacterizationError(f"missing kit file {path}")
    return found


def minimum_lengths(paths, flavour):
    params = json.loads(paths["pcells"].read_text())["techParams"]
    lengths = {}
    for device, key in flavour.minimum_length_keys:
        text = params.get(key)
        match = re.fullmatch(r"([0-9.]+)u", text or "")
        if not match:
            raise CharacterizationError(f"cannot read {key} from {paths['pcells']}")
        lengths[device] = float(match.group(1))
    return lengths


def mismatch_sigmas(paths, flavour):
    text = paths["mismatch"].read_text()
    values = {}
    pattern = rf"^\s*\.param\s+sg13g2_{flavour.name}_(nmos|pmos)_(\w+?)_mm\s*=\s*([-+0-9.eE]+)"
    for device, name, value in re.findall(pattern, text, re.MULTILINE):
        values.setdefault(device, {})[name] = float(value)
    for device in DEVICES:
        missing = {"delvto", "factuo", "dw", "dl"} - set(values.get(device, {}))
        if missing:
            raise CharacterizationError(f"{paths['mismatch']} lacks {device} {sorted(missing)}")
    return values
