#!/usr/bin/env bash
# System packages the build and tests use (Debian); installs only what is missing
set -euo pipefail

packages=(make patch git)

missing_packages=()
for package in "${packages[@]}"; do
    if ! dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed"; then
        missing_packages+=("$package")
    fi
done

if [ ${#missing_packages[@]} -gt 0 ]; then
    if [ "$(id -u)" -eq 0 ]; then
        sudo=""
    else
        sudo="sudo"
    fi
    $sudo apt-get update -q
    DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -q "${missing_packages[@]}"
fi

# the EDA tools come with the machine image; a missing one stops here
missing=0
for tool in signoff xschem magic netgen klayout ngspice; do
    if ! command -v "$tool" >/dev/null; then
        echo "missing required tool: $tool" >&2
        missing=1
    fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
    echo "PDK_ROOT does not hold ihp-sg13g2" >&2
    missing=1
fi
exit $missing
