#!/usr/bin/env bash
# Installs what the build, the benches and the tests use. Safe to run again.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)

missing=()
command -v ngspice >/dev/null || missing+=(ngspice)
command -v iverilog >/dev/null || missing+=(iverilog)
command -v verilator >/dev/null || missing+=(verilator)
command -v make >/dev/null || missing+=(make)
command -v rsync >/dev/null || missing+=(rsync)
command -v stdbuf >/dev/null || missing+=(coreutils)
python3 -c 'import venv, ensurepip' 2>/dev/null || missing+=(python3-venv)
# pydsm (tools/requirements.txt) has no wheel and builds from source against cblas.h
dpkg -s libopenblas-dev >/dev/null 2>&1 || missing+=(libopenblas-dev)
if [ ${#missing[@]} -gt 0 ]; then
    export DEBIAN_FRONTEND=noninteractive
    apt-get update -qq
    apt-get install -y -qq "${missing[@]}"
fi

for tool in ngspice iverilog vvp verilator magic signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not installed" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }

venv="$root/build/venv"
if [ ! -x "$venv/bin/python3" ]; then
    python3 -m venv "$venv"
fi
"$venv/bin/python3" -m pip install -q --disable-pip-version-check -r "$root/tools/requirements.txt"
