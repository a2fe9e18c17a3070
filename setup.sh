#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# setup.sh - set up a fresh machine and run the default job
# ---------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")"
tools/install_packages.sh
make netlists lib
