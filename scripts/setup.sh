#!/usr/bin/env bash
# Project set-up

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
venv="$root/build/venv"

# Install the Debian packages that the build uses
echo "setup: installing Debian packages"
export DEBIAN_FRONTEND=noninteractive
apt-get update -q > /dev/null
apt-get install -y -q make patch git python3-venv > /dev/null

# Check the tools that come with the machine
# ngspice with Icarus support for d_cosim, Icarus Verilog 13, signoff, the IHP kit, Yosys with
# read_slang, OpenROAD and the OpenROAD flow scripts have no Debian package of that version, so a
# machine without them is refused here.
echo "setup: checking the simulation tools"
for tool in ngspice iverilog vvp signoff python3 yosys openroad klayout; do
    if ! command -v "$tool" > /dev/null; then
        echo "setup: $tool not found" >&2
        exit 1
    fi
done
if [ ! -f /usr/local/lib/ngspice/ivlng.so ] && [ ! -f /usr/lib/ngspice/ivlng.so ]; then
    echo "setup: ngspice has no ivlng.so for d_cosim" >&2
    exit 1
fi
if [ ! -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ]; then
    echo "setup: OpenROAD flow scripts not found under ${FLOW_HOME:-/opt/orfs/flow}" >&2
    exit 1
fi
if [ ! -d "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models" ]; then
    echo "setup: IHP SG13G2 models not found under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi

# Make the Python environment for the measurements and plots
echo "setup: Python environment in build/venv"
mkdir -p "$root/build"
if [ ! -x "$venv/bin/python3" ]; then
    python3 -m venv --system-site-packages "$venv"
fi
"$venv/bin/python3" -m pip install -q --disable-pip-version-check numpy matplotlib

echo "setup: done"
