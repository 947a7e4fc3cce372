"""Settling between input levels on the Verilog-A model, with the parameters fitted in sign-off."""

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from datasheet.records import InputError, read_text
from measure import rawfile, settling
from measure.spicerun import SpiceError, run

LEVELS = (0.2, 0.6, 1.0, 1.4, 1.6)
SOURCE_LINE = re.compile(r"^vsrc src 0 pwl\(.*\)$", re.MULTILINE)
PARAMETER = re.compile(r"\{(model_\w+)\}")


@dataclass(frozen=True)
class Corner:
    name: str
    supply: str
    parameters: str


def pairs(levels=LEVELS):
    return [(low, high) for index, low in enumerate(levels) for high in levels[index + 1:]]


def fitted_corner(folder, name, wrapper):
    """The supply and fitted parameter lines that the model bench left at one corner."""
    folder = Path(folder)
    header = read_text(folder / "header.spice", f"model bench header at {name}")
    supply = [line for line in header.splitlines() if line.lower().startswith(".param vdd=")]
    if len(supply) != 1:
        raise InputError(f"{folder / 'header.spice'} sets .param vdd {len(supply)} times, expected once")
    lines = read_text(folder / "parameters.spice", f"model parameters at {name}").strip().splitlines()
    if len(lines) != 1 or not lines[0].startswith(".param model_"):
        raise InputError(f"{folder / 'parameters.spice'} is not one .param model_... line")
    needed = set(PARAMETER.findall(read_text(wrapper, "model wrapper")))
    given = set(re.findall(r"\b(model_\w+)=", lines[0]))
    if needed - given:
        raise InputError(f"{folder / 'parameters.spice'} lacks {', '.join(sorted(needed - given))}")
    return Corner(name=name, supply=supply[0], parameters=lines[0])


def deck(template, corner, low, high, root, osdi):
    """The settle bench with its source moved to low, high, low and gb_amp replaced by the model."""
    _, body = template.split("\n", 1)
    body = "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include"))
    body, count = SOURCE_LINE.subn(f"vsrc src 0 pwl(0 {low} 0.5u {low} 0.502u {high} 3u {high} 3.002u {low})", body)
    if count != 1:
        raise InputError("the settle bench has no single 'vsrc src 0 pwl(...)' line to move")
    if ".control\n" not in body:
        raise InputError("the settle bench has no .control section")
    body = body.replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
    title = f"gigbuf Verilog-A model, {low} to {high} V step and return through 1 kOhm"
    return "\n".join([title, corner.supply, corner.parameters,
                      f".include {root}/model/gb_amp.spice", f".include {root}/spice/gigbuf.spice", body, ""])


def settle_pair(template, corner, low, high, root, osdi, folder):
    name = f"settle_{low}_{high}"
    try:
        run(deck(template, corner, low, high, root, osdi), folder, name)
        waves = rawfile.read(Path(folder) / "settle.raw", ["v(src)", "v(out)"])
        result = settling.measure(waves["time"], waves["v(src)"], waves["v(out)"])
    except (SpiceError, ValueError, OSError) as error:
        raise InputError(f"model settling {low} to {high} V at {corner.name}: {error}") from None
    return {(low, high): result.rise.settle, (high, low): result.fall.settle}


def settle_all(corners, root, osdi, out, cores):
    """Settling time in seconds by (corner, from level, to level), cores runs at a time."""
    template = read_text(Path(root) / "bench/settle.spice", "settle bench")
    if not Path(osdi).is_file():
        raise InputError(f"compiled model {osdi} is missing (make model)")
    jobs = {}
    with ThreadPoolExecutor(max_workers=cores) as pool:
        for corner in corners:
            for low, high in pairs():
                # every run writes settle.raw, so each has a folder of its own
                folder = Path(out) / corner.name / f"{low}_{high}"
                jobs[corner.name, low, high] = pool.submit(settle_pair, template, corner, low, high, root, osdi,
                                                           folder)
    times = {}
    for (name, _, _), job in jobs.items():
        for (start, end), seconds in job.result().items():
            times[name, start, end] = seconds
    return times
