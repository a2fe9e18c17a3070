#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# record_path_arrivals.sh - ngspice path delays and library as a test case
# ---------------------------------------------------------------------------
#
#   tools/record_path_arrivals.sh PATH KIND CORNER
#
# Run after `make paths` of PATH in KIND and CORNER. It writes
# tests/cases/paths/PATH.KIND.CORNER.csv with the ngspice delays of that run
# and tests/cases/paths/PATH.KIND.CORNER.lib, a copy of the merged library
# the run read, so that the tables and the delays stay together.
set -euo pipefail
cd "$(dirname "$0")/.."

if [ $# -ne 3 ]; then
  echo "usage: $0 PATH KIND CORNER" >&2
  exit 2
fi
path=$1 kind=$2 corner=$3

report=build/reports/paths/$kind/$corner/paths.txt
table=build/reports/paths/$kind/$corner/paths.csv
library=build/lib/$kind/$corner.lib
for file in "$report" "$table" "$library"; do
  [ -e "$file" ] || { echo "$0: $file is missing (make paths PATHS=$path KINDS=$kind CORNERS=$corner)" >&2; exit 1; }
done

# The run must be of this path and this library
command_line=$(sed -n 's/^command: //p' "$report")
commit=$(sed -n 's/^commit: //p' "$report")
case "$command_line" in
  *"--path $path"*) ;;
  *) echo "$0: $report is not of path $path: $command_line" >&2; exit 1 ;;
esac
[ "$library" -ot "$report" ] || { echo "$0: $library is newer than $report" >&2; exit 1; }

# Delays
base=tests/cases/paths/$path.$kind.$corner
expected_header="path,kind,corner,input_edge,output_edge,slew_ns,load_pf,spice_ns,sta_ns,error_pct"
[ "$(head -n 1 "$table")" = "$expected_header" ] || { echo "$0: $table has another header" >&2; exit 1; }
{
  echo "# Written by tools/record_path_arrivals.sh $path $kind $corner from $table"
  echo "# Run: $command_line at commit $commit, reading the library copied to $base.lib"
  echo "input_edge,output_edge,slew_ns,load_pf,spice_ns"
  awk -F, -v path="$path" -v kind="$kind" -v corner="$corner" '
    NR > 1 && $1 == path {
      if (NF != 10 || $2 != kind || $3 != corner) { print "bad line " NR ": " $0 > "/dev/stderr"; exit 1 }
      print $4 "," $5 "," $6 "," $7 "," $8
      rows++
    }
    END { if (rows == 0) { print "no row of " path > "/dev/stderr"; exit 1 } }' "$table"
} > "$base.csv.tmp"
mv "$base.csv.tmp" "$base.csv"

# Library, with a line naming this copy inside its opening comment
[ "$(head -n 1 "$library")" = "/*" ] || { echo "$0: $library does not open with a comment" >&2; exit 1; }
sed "1a\\
 * Copied by tools/record_path_arrivals.sh $path $kind $corner from $library." "$library" > "$base.lib.tmp"
mv "$base.lib.tmp" "$base.lib"
echo "$0: wrote $base.csv ($(($(wc -l < "$base.csv") - 3)) delays) and $base.lib"
