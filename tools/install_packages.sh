#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# install_packages.sh - Debian packages that the build and tests use
# ---------------------------------------------------------------------------
set -euo pipefail

packages=(g++ cmake make ccache pkg-config libeigen3-dev libgtest-dev libtomlplusplus-dev
          libcli11-dev libfmt-dev nlohmann-json3-dev libxxhash-dev gnuplot-nox)

missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" ||
    missing+=("$package")
done
if ((${#missing[@]})); then
  export DEBIAN_FRONTEND=noninteractive
  apt-get update
  apt-get install -y --no-install-recommends "${missing[@]}"
fi

# Tools of the machine that the flow runs; none is installed here
for tool in magic ngspice sta yosys signoff; do
  command -v "$tool" >/dev/null || { echo "install_packages: $tool is not on PATH" >&2; exit 1; }
done
[ -d "${PDK_ROOT:-}/sky130A" ] || { echo "install_packages: PDK_ROOT does not hold sky130A" >&2; exit 1; }
