#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# setup.sh   Installs the packages that the project uses
# ------------------------------------------------------------------------------
set -euo pipefail

# Debian packages
packages=(make tcl tcllib gnuplot-nox fonts-dejavu-core)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" >/dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: missing packages ${missing[*]}, and not root to install them" >&2
        exit 1
    fi
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Tools that come with the machine's EDA installation, not from a registry
for tool in ngspice signoff tclsh magic openvaf; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
# KLayout's Python module reads the GDS for the current-density table
"${PYTHON_EXE:-python3}" -c 'import klayout.db' 2>/dev/null || {
    echo "setup: KLayout's Python module is missing (PYTHON_EXE=${PYTHON_EXE:-python3})" >&2; exit 1; }
command -v gnuplot >/dev/null || { echo "setup: gnuplot is not on PATH" >&2; exit 1; }
echo 'package require tcltest 2' | tclsh >/dev/null || { echo "setup: tcltest is missing" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.tech/combined" ] || {
    echo "setup: PDK_ROOT does not hold sky130A" >&2; exit 1; }
