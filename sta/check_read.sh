#!/bin/sh
# ---------------------------------------------------------------------------
# check_read.sh - OpenSTA reads each Liberty alone, silently
# ---------------------------------------------------------------------------
# usage: sta/check_read.sh FILE.lib...
#
# One sta process a file, so that one library cannot hide another's faults.
# OpenSTA 3.1.0 prints "Warning NNNN: FILE line N, ..." on stdout and still
# exits 0, so any line with Warning or Error fails the file, as do a non-zero
# exit and a crash (a bare cell group or a function naming an unknown pin
# makes it die on a signal).

script_dir=$(cd "$(dirname "$0")" && pwd)
sta_command=${STA:-sta}

if [ $# -eq 0 ]; then
  echo "check_read: usage: check_read.sh FILE.lib..." >&2
  exit 2
fi
if ! command -v "$sta_command" >/dev/null 2>&1; then
  echo "check_read: FAIL: $sta_command not found" >&2
  exit 2
fi

log=$(mktemp) || exit 2
trap 'rm -f "$log"' EXIT
failed=0

for liberty_file in "$@"; do
  if [ ! -f "$liberty_file" ]; then
    echo "check_read: FAIL $liberty_file: no such file"
    failed=$((failed + 1))
    continue
  fi

  # Read alone
  CT_LIBERTY_FILES="{$liberty_file}" "$sta_command" -no_init -no_splash -exit \
    "$script_dir/read_all.tcl" >"$log" 2>&1
  status=$?

  # Judge
  file_failed=0
  if [ $status -gt 128 ]; then
    echo "check_read: FAIL $liberty_file: sta crashed (signal $((status - 128)))"
    file_failed=1
  elif [ $status -ne 0 ]; then
    echo "check_read: FAIL $liberty_file: sta exited with status $status"
    file_failed=1
  fi
  if grep -v '^read_all.tcl: read ' "$log" | grep -E 'Warning|Error' >/dev/null; then
    grep -v '^read_all.tcl: read ' "$log" | grep -E 'Warning|Error' |
      while IFS= read -r line; do
        echo "check_read: FAIL $liberty_file: $line"
      done
    file_failed=1
  fi
  if [ $file_failed -eq 0 ] && ! grep '^read_all.tcl: read ' "$log" >/dev/null; then
    echo "check_read: FAIL $liberty_file: sta did not report the library as read"
    file_failed=1
  fi

  if [ $file_failed -eq 0 ]; then
    echo "check_read: ok $(grep '^read_all.tcl: read ' "$log" | sed 's/^read_all.tcl: read //')"
  else
    failed=$((failed + 1))
  fi
done

if [ $failed -ne 0 ]; then
  echo "check_read: $failed of $# files failed"
  exit 1
fi
echo "check_read: all $# files read without a warning"
