#!/bin/sh
# ---------------------------------------------------------------------------
# extract.sh - run extract_rc.tcl and check the Magic log
# ---------------------------------------------------------------------------
# Usage, from the repository root:
#   extract/extract.sh CELL [rc|c|rc_all [CONTROL_FILES...]]
# The kit is that of the [kit] table of the control files (spec/defaults.toml
# unless given), as celltiming kit prints it. Writes
# build/netlists/CELL.STYLE.spice and keeps the Magic log in
# build/extract/STYLE/CELL/magic.log. Exits non-zero when a kit file is
# missing, when Magic fails, when its log holds an error, or when the netlist
# lacks the cell's .subckt.
set -u

if [ $# -lt 1 ]; then
    echo "usage: extract/extract.sh CELL [rc|c|rc_all [CONTROL_FILES...]]" >&2
    exit 2
fi
CELL=$1
STYLE=${2:-rc}
if [ $# -gt 2 ]; then shift 2; else set --; fi
case $STYLE in
    rc|c|rc_all) ;;
    *) echo "extract.sh: unknown style '$STYLE' (rc, c or rc_all)" >&2; exit 2 ;;
esac
command -v magic >/dev/null 2>&1 || { echo "extract.sh: magic not found" >&2; exit 2; }

# Kit files
# The [kit] table of the control files names the kit, read by celltiming as
# every other step reads it. Magic's startup file finds the rest of the kit
# through PDK_ROOT, so that is set from the table too.
SCRIPT_DIR=$(cd "$(dirname "$0")" && pwd)
ROOT_DIR=$(dirname "$SCRIPT_DIR")
CELLTIMING=${CELLTIMING:-$ROOT_DIR/build/cmake/celltiming}
[ $# -gt 0 ] || set -- "$ROOT_DIR/spec/defaults.toml"
[ -x "$CELLTIMING" ] || { echo "extract.sh: no celltiming binary $CELLTIMING (make binary)" >&2; exit 2; }
KIT_ROOT=$("$CELLTIMING" kit pdk_root "$@") || exit 2
MAGICRC=$("$CELLTIMING" kit magicrc "$@") || exit 2
MAG=$("$CELLTIMING" kit mag -c "$CELL" "$@") || exit 1

RUN_DIR=${RUN_DIR:-build/extract/$STYLE/$CELL}
OUT=${OUT:-build/netlists/$CELL.$STYLE.spice}
mkdir -p "$RUN_DIR" "$(dirname "$OUT")"
LOG=$RUN_DIR/magic.log

# Run Magic
PDK_ROOT=$KIT_ROOT CELL=$CELL MAG=$MAG STYLE=$STYLE OUT=$OUT RUN_DIR=$RUN_DIR \
    magic -dnull -noconsole -rcfile "$MAGICRC" \
    "$SCRIPT_DIR/extract_rc.tcl" </dev/null >"$LOG" 2>&1
status=$?

# Check log
if [ $status -ne 0 ]; then
    echo "extract.sh: magic exited with $status on $CELL ($STYLE), see $LOG" >&2
    grep -i "error" "$LOG" >&2
    exit 1
fi
if grep -qi "error" "$LOG"; then
    echo "extract.sh: Magic log of $CELL ($STYLE) reports an error, see $LOG" >&2
    grep -i "error" "$LOG" >&2
    exit 1
fi

# Check netlist
if ! grep -q "^\.subckt $CELL " "$OUT" 2>/dev/null; then
    echo "extract.sh: $OUT has no .subckt $CELL" >&2
    exit 1
fi
if ! grep -qi "^\.ends" "$OUT"; then
    echo "extract.sh: $OUT has no .ends" >&2
    exit 1
fi
echo "extract.sh: $CELL ($STYLE) -> $OUT"
