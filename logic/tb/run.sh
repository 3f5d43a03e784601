#!/usr/bin/env bash
# logic_tb in Icarus: logic/tb/run.sh [--source MODULE FILE... [--include DIR]] [+plusarg...]
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic_tb}
mkdir -p "$work"

source_module=""
source_files=()
include_dirs=()
plusargs=()
while [ $# -gt 0 ]; do
  case $1 in
    --source)
      [ $# -ge 3 ] || { echo "logic_tb: --source needs a module and a file" >&2; exit 2; }
      source_module=$2
      shift 2
      while [ $# -gt 0 ] && [ "${1#+}" = "$1" ] && [ "${1#--}" = "$1" ]; do
        source_files+=("$1")
        shift
      done
      [ ${#source_files[@]} -gt 0 ] || { echo "logic_tb: --source $source_module has no file" >&2; exit 2; }
      ;;
    --include)
      [ $# -ge 2 ] || { echo "logic_tb: --include needs a folder" >&2; exit 2; }
      include_dirs+=("-I$2")
      shift 2
      ;;
    +*) plusargs+=("$1"); shift ;;
    *) echo "logic_tb: unknown argument $1" >&2; exit 2 ;;
  esac
done

bench_files=("$root"/logic/*.sv "$root/logic/tb/logic_tb.sv" "$root/logic/tb/dout_stimulus.sv")

# one pass: compile, run, and keep the log only if the bench reached its end
run_pass() {
  local name=$1
  shift
  local log=$work/$name.log
  rm -f "$work/$name.vvp" "$log"
  iverilog -g2012 -Wall "$@" -s logic_tb -o "$work/$name.vvp" "${bench_files[@]}"
  local status=0
  vvp -n "$work/$name.vvp" "${plusargs[@]}" > "$log" 2>&1 || status=$?
  grep -E '^(FAIL|checks)' "$log" | sed "s/^/$name: /" >&2 || true
  if [ $status -ne 0 ]; then
    tail -n 20 "$log" >&2
    echo "logic_tb: $name pass, vvp exited with $status" >&2
    exit 1
  fi
  if ! grep -qx 'logic_tb finished' "$log"; then
    tail -n 20 "$log" >&2
    echo "logic_tb: $name pass did not reach the end of the bench" >&2
    exit 1
  fi
  logs+=("$log")
}

# The bench always runs with its own stimulus. A second source runs as a second pass with
# the same plusargs, and a branch needs to be taken in only one of them.
logs=()
run_pass stimulus
if [ -n "$source_module" ]; then
  run_pass "$source_module" -DDOUT_SOURCE="$source_module" "${include_dirs[@]}" "${source_files[@]}"
fi

# figures over all passes, and every branch taken somewhere
awk '
  /^failures = [0-9]+$/        { failures += $3; failure_lines++ }
  /^unknown_outputs = [0-9]+$/ { unknown += $3; unknown_lines++ }
  /^covered [a-z0-9_]+ [0-9]+$/ { covered[$2] += $3 }
  END {
    if (failure_lines != ARGC - 1 || unknown_lines != ARGC - 1 || length(covered) == 0) {
      print "logic_tb: a pass lacks its figure or coverage lines" > "/dev/stderr"
      exit 1
    }
    for (item in covered)
      if (covered[item] == 0) {
        print "logic_tb: not exercised in any pass: " item > "/dev/stderr"
        failures++
      }
    print "failures = " failures
    print "unknown_outputs = " unknown
  }
' "${logs[@]}"
