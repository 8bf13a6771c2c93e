#!/bin/bash
# the sequencer's self-checking bench and reset test in Icarus
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/rtl/bench}
mkdir -p "$work"

fail() {
  echo "sequencer bench: $*" >&2
  exit 1
}

# one count from a log, which must hold exactly one RESULT line of that name
result() {
  local log=$1 name=$2 lines
  lines=$(grep -E "^RESULT $name " "$log") || return 1
  [ "$(printf '%s\n' "$lines" | wc -l)" -eq 1 ] || return 1
  [[ $lines =~ ^RESULT\ $name\ ([0-9]+)$ ]] || return 1
  echo "${BASH_REMATCH[1]}"
}

simulate() {
  local name=$1
  iverilog -g2012 -Wall -o "$work/$name.vvp" "$root/rtl/sequencer.sv" "$root/rtl/${name}_tb.sv" \
    > "$work/$name.compile.log" 2>&1 || { cat "$work/$name.compile.log" >&2; fail "$name does not compile"; }
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || { tail -n 20 "$work/$name.log" >&2; fail "$name simulation failed"; }
}

simulate sequencer_check
simulate sequencer_reset

failures=$(result "$work/sequencer_check.log" mismatches) || fail "no mismatch count in sequencer_check.log"
unknown=$(result "$work/sequencer_reset.log" unknown_outputs) || fail "no unknown-output count in sequencer_reset.log"
known=$(result "$work/sequencer_reset.log" known_at_start) || fail "no start count in sequencer_reset.log"
[ "$known" -eq 0 ] || fail "$known outputs were known before reset, so the reset test proves nothing"

grep -h -E "^(mismatch|sequencer check|reset test)" "$work/sequencer_check.log" "$work/sequencer_reset.log" \
  | sed "s/=/ is /g" | head -n 40
echo "failures = $failures"
echo "unknown_outputs = $unknown"
