"""Steps and readers that the studies of generated variant cells share."""

import hashlib
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

EXTRACTED = Path("build/extracted")
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    models: str
    vdd: float
    temp: float


# Numbers and files

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise StudyError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {what} {path}: {error.strerror}") from None


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest() if path.exists() else None


# Schematic

def subcircuit(text, cell):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    ports, directions, devices = None, {}, []
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].upper()
        if ports is None:
            if head == ".SUBCKT" and len(words) > 1 and words[1] == cell:
                ports = words[2:]
            continue
        if head == ".ENDS":
            return ports, directions, devices
        if head == "*.PININFO":
            for item in words[1:]:
                pin, _, direction = item.partition(":")
                directions[pin] = direction.upper()
        elif head.startswith("M"):
            if len(words) < 6:
                raise StudyError(f"{cell}: device line does not parse: {line}")
            params = dict(word.split("=", 1) for word in words[6:] if "=" in word)
            if "w" not in params:
                raise StudyError(f"{cell}: device {words[0]} has no w")
            devices.append({"name": words[0], "drain": words[1], "gate": words[2], "source": words[3],
                            "model": words[5], "w": spice_number(params["w"]),
                            "ng": int(params.get("ng", "1"))})
    if ports is None:
        raise StudyError(f"no subcircuit {cell} in its CDL")
    raise StudyError(f"{cell}: subcircuit has no .ENDS")


def evaluation_devices(directions, devices):
    """The NMOS devices with an input on the gate and a terminal on DYN."""
    inputs = {pin for pin, direction in directions.items() if direction == "I" and pin != "CLK"}
    return [device for device in devices
            if "nmos" in device["model"] and device["gate"] in inputs
            and "DYN" in (device["drain"], device["source"])]


def keeper_ratio(text, cell, keepers):
    """KR = keeper width over the widest evaluation device, the lower and safer figure."""
    _, directions, devices = subcircuit(text, cell)
    by_name = {device["name"]: device for device in devices}
    missing = [name for name in keepers if name not in by_name]
    if not keepers or missing:
        raise StudyError(f"{cell}: keeper devices {missing or keepers} are not in the CDL")
    keeper_width = sum(by_name[name]["w"] for name in keepers)

    evaluation = [device["w"] for device in evaluation_devices(directions, devices)]
    if not evaluation:
        raise StudyError(f"{cell}: no evaluation device found on DYN")
    return keeper_width / max(evaluation)


# Abstract

def lef_size(text, macro):
    match = re.search(rf"^\s*MACRO\s+{re.escape(macro)}\s*$(.*?)^\s*END\s+{re.escape(macro)}\s*$",
                      text, re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"no MACRO {macro} in its LEF")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", match.group(1), re.MULTILINE)
    if not size:
        raise StudyError(f"MACRO {macro} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def sites(width_um, site_um):
    count = width_um / site_um
    if abs(count - round(count)) > 1e-6:
        raise StudyError(f"width {width_um} um is not a whole number of {site_um} um sites")
    return round(count)


def site_width_um(root):
    template = tomllib.loads(read_text(root / "template/sg13g2.toml", "row template"))
    return template["row"]["site_width_nm"] / 1000


# Decks

def fill(template, values):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_]+@", text)))
    if left:
        raise StudyError(f"deck template has unfilled fields {' '.join(left)}")
    return text


# Configuration

def require_kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set; point it at the kit root")
    if not Path(pdk_root).is_dir():
        raise StudyError(f"PDK_ROOT {pdk_root} is not a folder")
    return Path(pdk_root)


def read_corners(root):
    limits = tomllib.loads(read_text(root / "signoff/domino.limits.toml", "the limits file"))
    corners = [Corner(item["name"], "mos_" + item["process"], float(item["vdd"]), float(item["temp"]))
               for item in limits.get("corner", [])]
    if not corners:
        raise StudyError("signoff/domino.limits.toml has no corner")
    return limits["kit"], corners


def check_variant_name(root, name):
    # A variant named like a library cell would replace that cell's extracted netlist.
    if (root / "cells" / name).exists():
        raise StudyError(f"variant {name} has the name of a library cell; rename it")


def check_netlists(root, names):
    for name in names:
        path = EXTRACTED / f"{name}.spice"
        if not (root / path).is_file():
            raise StudyError(f"{path} is missing; signoff extract did not write it")
        text = read_text(root / path, "extracted netlist")
        if not re.search(rf"^\.subckt\s+{re.escape(name)}\s", text, re.IGNORECASE | re.MULTILINE):
            raise StudyError(f"{path} holds no subcircuit {name}")


# Steps

def run_logged(command, root, log, env=None):
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as out:
            return subprocess.run(command, cwd=root, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    except FileNotFoundError:
        raise StudyError(f"cannot run {command[0]}") from None


def generate(root, name, domino, cells, build):
    """Builds one variant; returns None, or the generator's last error line when it fails."""
    for stale in (build / "gds" / f"{name}.gds", build / "lef" / f"{name}.lef"):
        (root / stale).unlink(missing_ok=True)
    log = root / build / "logs" / f"{name}.build.log"
    command = [domino, "build", name, "--cells", str(cells), "--build", str(build)]
    if run_logged(command, root, log) == 0:
        return None
    lines = read_text(log, "build log").splitlines()
    errors = [line for line in lines if line.startswith("domino:")]
    return (errors or lines or ["no output"])[-1]


def extract(root, build, study_config, names, signoff, extra=()):
    """Extracts the variants with a configuration that includes the study's own, and fails if a
    library cell's extracted netlist changed on the way."""
    config = root / build / "cells.toml"
    config.parent.mkdir(parents=True, exist_ok=True)
    listed = ", ".join(f'"{name}"' for name in names)
    config.write_text(f'include = "{study_config}"\n\n[library]\ncells = [{listed}]\n')

    library = sorted((root / EXTRACTED).glob("*.spice")) if (root / EXTRACTED).is_dir() else []
    guarded = {path: digest(path) for path in library if (root / "cells" / path.stem).is_dir()}
    for name in names:
        (root / EXTRACTED / f"{name}.spice").unlink(missing_ok=True)

    log = root / build / "logs" / "extract.log"
    command = [signoff, "extract", str(build / "cells.toml"), *names, *extra]
    if run_logged(command, root, log) != 0:
        raise StudyError(f"signoff extract failed; see {log.relative_to(root)}")
    for path, before in guarded.items():
        if digest(path) != before:
            raise StudyError(f"signoff extract changed {path.relative_to(root)}")


def run_deck(folder, deck, pdk_root, kit, name):
    """Runs one deck in its own folder with the kit's .spiceinit and returns the log."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(pdk_root / SPICEINIT, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)

    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    with open(folder / "deck.log", "w") as out, open(folder / "deck.err", "w") as err:
        try:
            code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=out, stderr=err,
                                  env=env).returncode
        except FileNotFoundError:
            raise StudyError("cannot run ngspice") from None
    log = read_text(folder / "deck.log", "ngspice log")
    complaints = read_text(folder / "deck.err", "ngspice log").splitlines()
    errors = [line for line in complaints if "error" in line.lower()]
    if code != 0 or errors:
        raise StudyError(f"{name}: ngspice {'exited with ' + str(code) if code else errors[0]}")
    return log


def ngspice_version():
    try:
        text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    except FileNotFoundError:
        raise StudyError("cannot run ngspice") from None
    match = re.search(r"ngspice-\S+", text)
    if not match:
        raise StudyError("ngspice -v printed no version")
    return match.group(0)
