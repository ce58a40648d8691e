#!/bin/sh
# Fresh-machine set-up: Debian packages, then the Python environment in build/venv
set -eu
cd "$(dirname "$0")/.."

missing=""
for tool in make patch git; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo"
    $sudo apt-get update -q
    $sudo apt-get install -y -q --no-install-recommends $missing
fi

for tool in iverilog yosys ngspice signoff magic netgen klayout openroad; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done

if [ ! -x build/venv/bin/python3 ]; then
    python3 -m venv build/venv
fi
build/venv/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
