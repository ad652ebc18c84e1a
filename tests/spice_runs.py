"""ngspice runs of the benches' tests, behind the header that signoff writes."""

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SPECIFICATION = tomllib.loads((REPO / "signoff" / "domino.limits.toml").read_text())
CORNERS = {corner["name"]: corner for corner in SPECIFICATION["corner"]}


def simulation_folder(folder, netlists):
    """A run folder with the kit's .spiceinit and the netlists, given as paths or as {file name: path}."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set; it must name the kit root")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir()
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    copies = netlists if isinstance(netlists, dict) else {Path(netlist).name: netlist for netlist in netlists}
    for name, netlist in copies.items():
        shutil.copy(netlist, folder / name)
    return folder


def header(title, corner, netlists=()):
    """The lines that signoff puts before a deck's body: title, models, temperature, VDD and cells."""
    values = CORNERS[corner]
    return [
        title,
        f".lib cornerMOSlv.lib mos_{values['process']}",
        f".temp {values['temp']}",
        f".param vdd={values['vdd']}",
    ] + [f".include {Path(netlist).name}" for netlist in netlists]


def deck_body(deck):
    return Path(deck).read_text().split("\n", 1)[1]


def start_ngspice(folder, deck):
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = open(folder / f"{Path(deck).stem}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)


def finish(process, folder, name):
    code = process.wait()
    assert code == 0, f"ngspice failed on {name}; see {folder}"


def read_waves(path):
    """The columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        for name, value in zip(names, line.split()):
            columns[name].append(float(value))
    return columns
