#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# ci_step.sh - wall time of each step of make test
# ---------------------------------------------------------------------------
set -uo pipefail

action=$1 steps_file=$2
shift 2
now() { date +%s.%N; }
seconds_since() { awk -v start="$1" -v end="$(now)" 'BEGIN { printf "%.1f", end - start }'; }
stamp() { printf '%-6s %-18s %9s\n' "$@" | tee -a "$steps_file"; }

case $action in
  begin)
    # .ci/run exports CI_START_SECONDS before it installs the packages, so
    # the time up to here is theirs; the total counts from the same start
    mkdir -p "$(dirname "$steps_file")"
    : >"$steps_file"
    stamp cores "$1" ""
    start=${CI_START_SECONDS:-}
    if [ -n "$start" ]; then
      stamp step install_packages "$(seconds_since "$start")"
    else
      start=$(now)
    fi
    echo "$start" >"$steps_file.start"
    ;;
  step)
    name=$1
    shift
    start=$(now)
    "$@"
    status=$?
    stamp step "$name" "$(seconds_since "$start")"
    exit $status
    ;;
  end)
    stamp total "" "$(seconds_since "$(cat "$steps_file.start")")"
    rm -f "$steps_file.start"
    ;;
  *)
    echo "ci_step.sh: '$action' is none of begin FILE CORES, step FILE NAME COMMAND, end FILE" >&2
    exit 2
    ;;
esac
