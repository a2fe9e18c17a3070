#!/bin/sh
# ---------------------------------------------------------------------------
# extract.sh - run extract_rc.tcl and check the Magic log
# ---------------------------------------------------------------------------
# Usage, from the repository root:  extract/extract.sh CELL [rc|c|rc_all]
# Writes build/netlists/CELL.STYLE.spice and keeps the Magic log in
# build/extract/STYLE/CELL/magic.log. Exits non-zero when Magic fails, when
# its log holds an error, or when the netlist lacks the cell's .subckt.
set -u

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: extract/extract.sh CELL [rc|c|rc_all]" >&2
    exit 2
fi
CELL=$1
STYLE=${2:-rc}
case $STYLE in
    rc|c|rc_all) ;;
    *) echo "extract.sh: unknown style '$STYLE' (rc, c or rc_all)" >&2; exit 2 ;;
esac
if [ -z "${PDK_ROOT:-}" ]; then
    echo "extract.sh: PDK_ROOT is not set" >&2
    exit 2
fi
command -v magic >/dev/null 2>&1 || { echo "extract.sh: magic not found" >&2; exit 2; }

SCRIPT_DIR=$(cd "$(dirname "$0")" && pwd)
RUN_DIR=${RUN_DIR:-build/extract/$STYLE/$CELL}
OUT=${OUT:-build/netlists/$CELL.$STYLE.spice}
mkdir -p "$RUN_DIR" "$(dirname "$OUT")"
LOG=$RUN_DIR/magic.log

# Run Magic
CELL=$CELL STYLE=$STYLE OUT=$OUT RUN_DIR=$RUN_DIR \
    magic -dnull -noconsole \
    -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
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
