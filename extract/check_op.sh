#!/bin/sh
# ---------------------------------------------------------------------------
# check_op.sh - DC operating point of one extracted netlist
# ---------------------------------------------------------------------------
# Usage, from the repository root:
#   extract/check_op.sh CELL [rc|c|rc_all|plain [CONTROL_FILES...]]
# Writes build/extract/STYLE/CELL/op_check.sp, a deck that loads the tt
# models of the [kit] table's model_lib (spec/defaults.toml unless control
# files are given), includes build/netlists/CELL.STYLE.spice, ties VPWR and
# VPB to 1.8 V, VGND and VNB to 0, and pulls every other port to 0 through 1 Mohm
# (no port directions needed, no source fights an output). Exits non-zero
# when ngspice reports an error or prints no port voltages.
set -u

if [ $# -lt 1 ]; then
    echo "usage: extract/check_op.sh CELL [rc|c|rc_all|plain [CONTROL_FILES...]]" >&2
    exit 2
fi
CELL=$1
STYLE=${2:-rc}
if [ $# -gt 2 ]; then shift 2; else set --; fi
command -v ngspice >/dev/null 2>&1 || { echo "check_op.sh: ngspice not found" >&2; exit 2; }

# Model library of the [kit] table
ROOT_DIR=$(dirname "$(cd "$(dirname "$0")" && pwd)")
CELLTIMING=${CELLTIMING:-$ROOT_DIR/build/cmake/celltiming}
[ $# -gt 0 ] || set -- "$ROOT_DIR/spec/defaults.toml"
[ -x "$CELLTIMING" ] || { echo "check_op.sh: no celltiming binary $CELLTIMING (make binary)" >&2; exit 2; }
MODEL_LIB=$("$CELLTIMING" kit model_lib "$@") || exit 2

NETLIST=$(pwd)/build/netlists/$CELL.$STYLE.spice
RUN_DIR=build/extract/$STYLE/$CELL
[ -r "$NETLIST" ] || { echo "check_op.sh: no netlist $NETLIST" >&2; exit 1; }
mkdir -p "$RUN_DIR"

# Port list from the .subckt line
PORTS=$(awk -v c="$CELL" '$1 == ".subckt" && $2 == c { for (i = 3; i <= NF; i++) print $i; exit }' "$NETLIST")
[ -n "$PORTS" ] || { echo "check_op.sh: no .subckt $CELL in $NETLIST" >&2; exit 1; }

# Write deck
DECK=$RUN_DIR/op_check.sp
{
    echo "* op_check.sp - DC operating point of $CELL ($STYLE)"
    echo ".lib $MODEL_LIB tt"
    echo ".include $NETLIST"
    echo "Vsupply vdd 0 1.8"
    nodes=""
    for port in $PORTS; do
        case $port in
            VPWR|VPB) nodes="$nodes vdd" ;;
            VGND|VNB) nodes="$nodes 0" ;;
            *) nodes="$nodes p_$port"; echo "Rpull_$port p_$port 0 1meg" ;;
        esac
    done
    echo "Xcell$nodes $CELL"
    echo ".op"
    echo ".control"
    echo "run"
    for port in $PORTS; do
        case $port in
            VPWR|VPB|VGND|VNB) ;;
            *) echo "echo OP $port = \$&v(p_$port)" ;;
        esac
    done
    echo "quit"
    echo ".endc"
    echo ".end"
} >"$DECK"

# Run ngspice
# Interactive mode ending in quit: batch mode (-b) would also print every
# device's model parameters, some as "<<NAN, error = 7>>", which is noise.
LOG=$RUN_DIR/op_check.log
(cd "$RUN_DIR" && ngspice op_check.sp </dev/null) >"$LOG" 2>&1
status=$?
if [ $status -ne 0 ] || grep -qi "error" "$LOG"; then
    echo "check_op.sh: ngspice failed on $CELL ($STYLE), see $LOG" >&2
    grep -i "error" "$LOG" >&2
    exit 1
fi
expected=$(echo "$PORTS" | grep -cv '^\(VPWR\|VPB\|VGND\|VNB\)$')
printed=$(grep -c "^OP " "$LOG")
if [ "$printed" -ne "$expected" ]; then
    echo "check_op.sh: $CELL ($STYLE) printed $printed of $expected port voltages, see $LOG" >&2
    exit 1
fi
echo "check_op.sh: $CELL ($STYLE) operating point:" $(grep "^OP " "$LOG" | sed 's/^OP //' | tr '\n' ' ')
