#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# benchmark_load_delay.sh - cost of one cell's load-delay sweep
# ---------------------------------------------------------------------------
# A benchmark, not a test: it times what it runs and gates nothing.
#
#   tools/benchmark_load_delay.sh CELL KIND CORNER JOBS...
#
# For each JOBS value it characterises CELL afresh in build/bench/jJOBS (the
# netlists copied from build/netlists) and prints one line:
#
#   jobs sessions transients session_s core_s wall_s load_core_s load_share_pct
#
# sessions     ngspice sessions run (none from the cache, as --fresh is given)
# transients   transient analyses: one a CT line, plus its window doublings
# session_s    sum of the sessions' wall seconds, as celltiming prints them
# core_s       user + system seconds of celltiming and every ngspice it ran
# wall_s       wall seconds of the whole characterisation
# load_core_s  core seconds of one ngspice session that only reads the deck
#              of the first session (model library, netlist, sources) and
#              quits: the median of three runs, taken after the sweep
# load_share   sessions x load_core_s / core_s, in percent
set -euo pipefail
cd "$(dirname "$0")/.."

if [ $# -lt 4 ]; then
  echo "usage: $0 CELL KIND CORNER JOBS..." >&2
  exit 2
fi
cell=$1 kind=$2 corner=$3
shift 3

celltiming=build/cmake/celltiming
for file in "$celltiming" "spec/cells/$cell.toml" "build/netlists/$cell.$kind.spice" "build/netlists/$cell.netlist.json"; do
  [ -e "$file" ] || { echo "$0: $file is missing (make binary netlists)" >&2; exit 1; }
done
command -v ngspice > /dev/null || { echo "$0: ngspice is not on PATH" >&2; exit 1; }

echo "# $cell $kind $corner, $(git rev-parse --short HEAD 2>/dev/null || echo 'no commit'), $(nproc) cores"
echo "jobs sessions transients session_s core_s wall_s load_core_s load_share_pct"
for jobs in "$@"; do
  root=build/bench/j$jobs
  rm -rf "$root"
  mkdir -p "$root/netlists"
  cp "build/netlists/$cell.$kind.spice" "build/netlists/$cell.netlist.json" "$root/netlists/"

  # Wall, user and system seconds of the whole process tree
  /usr/bin/time -f "%e %U %S" -o "$root/time.txt" \
    "$celltiming" -c "$cell" --corner "$corner" --kind "$kind" -j "$jobs" --fresh --build "$root" \
    spec/defaults.toml "spec/cells/$cell.toml" > "$root/celltiming.out"
  read -r wall_s user_s system_s < "$root/time.txt"

  # Sessions and their seconds from celltiming's own lines
  read -r sessions session_s < <(awk '/^session .* s: ok$/ { n++; s += $(NF-2) } END { printf "%d %.1f\n", n, s }' \
    "$root/celltiming.out")
  failed=$(grep -c '^session .*: failed$' "$root/celltiming.out" || true)
  [ "$failed" -eq 0 ] || { echo "$0: $failed sessions failed, see $root/celltiming.out" >&2; exit 1; }
  [ "$sessions" -gt 0 ] || { echo "$0: no session ran, see $root/celltiming.out" >&2; exit 1; }

  # Transients: each CT line is one transient and one more per doubling
  transients=$(find "$root/run" -name ngspice.log -exec cat {} + |
    awk '/^CT / { n++; for (i = 1; i <= NF; i++) if ($i ~ /^window_doublings=/) { split($i, kv, "="); n += kv[2] } }
         END { print n + 0 }')

  # The model library and netlist read alone, from the first session's deck
  deck=$(find "$root/run" -name deck.sp | sort | head -n 1)
  load_folder=$root/load_only
  mkdir -p "$load_folder"
  cp "$(dirname "$deck")/.spiceinit" "$load_folder/"
  awk '/^\.control/ { print ".control"; print "quit"; print ".endc"; skip = 1; next }
       /^\.endc/ { skip = 0; next } !skip' "$deck" > "$load_folder/deck.sp"
  for run in 1 2 3; do
    (cd "$load_folder" && /usr/bin/time -f "%U %S" -o "time$run.txt" ngspice -b deck.sp > "ngspice$run.log" 2>&1)
  done
  load_core_s=$(cat "$load_folder"/time[123].txt | awk '{ print $1 + $2 }' | sort -g | sed -n 2p)

  awk -v jobs="$jobs" -v sessions="$sessions" -v transients="$transients" -v session_s="$session_s" \
      -v user_s="$user_s" -v system_s="$system_s" -v wall_s="$wall_s" -v load="$load_core_s" 'BEGIN {
    core_s = user_s + system_s
    printf "%d %d %d %.1f %.1f %.1f %.2f %.1f\n", jobs, sessions, transients, session_s, core_s, wall_s, load,
      100 * sessions * load / core_s
  }'
done
