import os
import shutil
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
SYSTEM_PATH = "/usr/local/bin:/usr/bin:/bin"


@pytest.fixture
def fresh(tmp_path):
    """The environment of a fresh shell: an empty HOME, the system's bin folders and the kit.

    signoff is linked into a folder of its own ahead of them, since it may be installed elsewhere.
    """
    signoff = shutil.which("signoff")
    assert signoff, "signoff is not on PATH"
    assert "PDK_ROOT" in os.environ, "PDK_ROOT is not set"
    assert shutil.which("cargo", path=SYSTEM_PATH) is None, f"the system's {SYSTEM_PATH} holds a cargo"

    home = tmp_path / "home"
    home.mkdir()
    commands = tmp_path / "bin"
    commands.mkdir()
    (commands / "signoff").symlink_to(signoff)
    return {"HOME": str(home), "PATH": f"{commands}:{SYSTEM_PATH}", "PDK_ROOT": os.environ["PDK_ROOT"]}


def tools(env, *overrides):
    return subprocess.run(["make", "-s", "tools", *overrides], cwd=REPO, env=env,
                          capture_output=True, text=True, timeout=30)


def stand_in(folder, name, script):
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)


def test_cargo_absent(fresh):
    result = tools(fresh)
    assert result.returncode != 0
    assert "'cargo' was not found. Install a Rust toolchain and put cargo on PATH" in result.stderr


def test_cargo_without_toolchain(fresh, tmp_path):
    # What rustup's cargo says with an empty HOME and no RUSTUP_HOME
    stand_in(tmp_path / "bin", "cargo",
             "echo \"error: rustup could not choose a version of cargo to run, because one wasn't specified "
             "explicitly, and no default is configured.\" >&2\nexit 1\n")
    result = tools(fresh)
    assert result.returncode != 0
    assert "'cargo --version' cannot run. With rustup, set RUSTUP_HOME to rustup's home" in result.stderr


def test_pdk_root_unset(fresh):
    del fresh["PDK_ROOT"]
    result = tools(fresh)
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr


def test_pdk_root_without_kit(fresh, tmp_path):
    fresh["PDK_ROOT"] = str(tmp_path / "home")
    result = tools(fresh)
    assert result.returncode != 0
    assert "holds no ihp-sg13g2" in result.stderr


def test_signoff_absent(fresh):
    result = tools(fresh, "SIGNOFF=nosuch-signoff")
    assert result.returncode != 0
    assert "'nosuch-signoff' was not found. Put the signoff command on PATH" in result.stderr


def test_python_too_old(fresh, tmp_path):
    commands = tmp_path / "bin"
    stand_in(commands, "cargo", "echo 'cargo 1.70.0 (stand-in)'\n")
    stand_in(commands, "python3", "echo 3.10.4\nexit 1\n")
    result = tools(fresh)
    assert result.returncode != 0
    assert "python3 is Python 3.10.4, and the venv needs Python 3.11 or newer" in result.stderr


def test_all_found():
    result = tools(dict(os.environ))
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("set-up: signoff, ihp-sg13g2 in ")


def test_flow_home_unset(fresh, tmp_path):
    stand_in(tmp_path / "bin", "cargo", "echo 'cargo 1.70.0 (stand-in)'\n")
    result = tools(fresh)
    assert result.returncode != 0
    assert "FLOW_HOME is not set. Set it to the flow folder of OpenROAD-flow-scripts" in result.stderr


def test_flow_home_without_flow(fresh, tmp_path):
    stand_in(tmp_path / "bin", "cargo", "echo 'cargo 1.70.0 (stand-in)'\n")
    fresh["FLOW_HOME"] = str(tmp_path / "home")
    result = tools(fresh)
    assert result.returncode != 0
    assert "holds no OpenROAD-flow-scripts with the ihp-sg13g2 platform" in result.stderr
