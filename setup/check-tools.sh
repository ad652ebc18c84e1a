#!/bin/sh
# The Makefile passes SIGNOFF, CARGO and BASE_PYTHON. PDK_ROOT and FLOW_HOME come from the environment.
set -u

missing() {
    echo "set-up: $*" >&2
    exit 1
}

# signoff
command -v "$SIGNOFF" >/dev/null 2>&1 ||
    missing "'$SIGNOFF' was not found. Put the signoff command on PATH or name it with make SIGNOFF=<command>."

# IHP SG13G2 kit
[ -n "${PDK_ROOT:-}" ] ||
    missing "PDK_ROOT is not set. Set it to the folder that holds the IHP SG13G2 kit as ihp-sg13g2."
[ -d "$PDK_ROOT/ihp-sg13g2" ] ||
    missing "PDK_ROOT ($PDK_ROOT) holds no ihp-sg13g2. Install the IHP SG13G2 kit there or set PDK_ROOT to the folder that holds it."

# Rust toolchain
command -v "$CARGO" >/dev/null 2>&1 ||
    missing "'$CARGO' was not found. Install a Rust toolchain and put cargo on PATH, or name it with make CARGO=<command>."

# rustup's cargo is a link to rustup, which fails here when HOME does not hold its home.
cargo_version=$("$CARGO" --version 2>/dev/null) ||
    missing "'$CARGO --version' cannot run. With rustup, set RUSTUP_HOME to rustup's home when HOME does not hold it, and set a default toolchain with 'rustup default stable'."

# Python 3.11 or newer, for tomllib
python_version=$("$BASE_PYTHON" -c 'import sys; print("%d.%d.%d" % sys.version_info[:3]); sys.exit(sys.version_info < (3, 11))' 2>/dev/null)
case $? in
    0) ;;
    1) missing "$BASE_PYTHON is Python $python_version, and the venv needs Python 3.11 or newer. Name one with make BASE_PYTHON=<command>." ;;
    *) missing "'$BASE_PYTHON' was not found. Install Python 3.11 or newer with its venv module, or name it with make BASE_PYTHON=<command>." ;;
esac

# Debian splits ensurepip, which venv needs, into the python3-venv package.
"$BASE_PYTHON" -c 'import venv, ensurepip' 2>/dev/null ||
    missing "$BASE_PYTHON (Python $python_version) has no venv module with ensurepip. On Debian install python3-venv, or name another Python with make BASE_PYTHON=<command>."

# OpenROAD-flow-scripts, for make block
[ -n "${FLOW_HOME:-}" ] ||
    missing "FLOW_HOME is not set. Set it to the flow folder of OpenROAD-flow-scripts, which holds its Makefile."
[ -f "$FLOW_HOME/Makefile" ] && [ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] ||
    missing "FLOW_HOME ($FLOW_HOME) holds no OpenROAD-flow-scripts with the ihp-sg13g2 platform. Set it to the flow folder of an installation that has it."

echo "set-up: signoff, ihp-sg13g2 in $PDK_ROOT, ${cargo_version%% (*}, Python $python_version and ORFS in $FLOW_HOME"
