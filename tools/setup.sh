#!/usr/bin/env bash
# Debian packages the tests and benches import; the EDA tools come with the machine.
set -euo pipefail

packages=(python3-numpy python3-scipy python3-pytest python3-matplotlib python3-pil make g++)
missing=()
for package in "${packages[@]}"; do
    dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

for tool in ngspice verilator iverilog yosys signoff; do
    command -v "$tool" >/dev/null || { echo "setup: $tool is not on PATH" >&2; exit 1; }
done
