#!/usr/bin/env bash
# Installs what the flow needs on a Debian machine of the chip kind.
set -euo pipefail

packages=(tcl tcllib make patch rsync gnuplot-nox)

missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" ||
        missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    if [ "$(id -u)" -ne 0 ]; then
        echo "setup: missing packages ${missing[*]}; run as root to install them" >&2
        exit 1
    fi
    apt-get update -q
    DEBIAN_FRONTEND=noninteractive apt-get install -y -q --no-install-recommends "${missing[@]}"
fi

# Tools of the machine image, which no registry serves
for tool in ngspice magic netgen klayout signoff tclsh gnuplot; do
    if ! command -v "$tool" >/dev/null; then
        echo "setup: $tool is not on PATH" >&2
        exit 1
    fi
done
if [ ! -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "setup: no sky130A kit under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi
if ! echo 'package require tcltest 2; puts ok' | tclsh | grep -q ok; then
    echo "setup: tclsh has no tcltest" >&2
    exit 1
fi
