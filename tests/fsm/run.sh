#!/usr/bin/env bash
# The trim state machine's own bench (signoff/sram.toml, bench fsm): rtl/rt_trim.sv against
# tests/fsm/rt_macro_bhv.sv in Icarus Verilog, the cases of tests/fsm/tb_fsm.sv at the model's
# two read access times, 4.0 ns (the slow corner's limit) and 1.9 ns (the fast corner's measured
# access). Prints each failing case as 'fsm miss: <case>: <reason>', then 'cases = N' and
# 'failures = M' over both runs. Starts in the project's root and works in $SIGNOFF_DIR
# (build/fsmbench when run by hand). Exits non-zero when it cannot run: a missing tool, a compile
# error, a simulation that ends without its summary line or with the wrong number of cases.
set -u
cd "$(dirname "$0")/../.."
out="${SIGNOFF_DIR:-build/fsmbench}"
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "fsm: $tool is missing" >&2; exit 2; }
done

CASES_EACH=13  # the cases that tb_fsm.sv runs at each access time
src="rtl/rt_trim.sv tests/fsm/rt_macro_bhv.sv tests/fsm/tb_fsm.sv"
cases=0
failures=0
for tacc in 4.0 1.9; do
  vvp_file="$out/fsm_tacc$tacc.vvp"
  log="$out/fsm_tacc$tacc.log"
  # shellcheck disable=SC2086
  if ! iverilog -g2012 -Wall -s tb_fsm -P "tb_fsm.T_ACC=$tacc" -o "$vvp_file" $src \
      >"$out/fsm_tacc$tacc.compile.log" 2>&1; then
    cat "$out/fsm_tacc$tacc.compile.log" >&2
    echo "fsm: the bench does not compile (t_acc $tacc ns)" >&2
    exit 2
  fi
  vvp -n "$vvp_file" >"$log" 2>&1
  rc=$?
  grep -E '^fsm (case |miss: )' "$log"
  summary=$(grep -E '^fsm summary: [0-9]+ cases, [0-9]+ failures, [0-9]+ checks$' "$log")
  if [ "$rc" -ne 0 ] || [ -z "$summary" ]; then
    tail -n 20 "$log" >&2
    echo "fsm: the simulation at t_acc $tacc ns ended without its summary (exit $rc)" >&2
    exit 2
  fi
  n=$(echo "$summary" | sed -E 's/^fsm summary: ([0-9]+) cases.*/\1/')
  f=$(echo "$summary" | sed -E 's/^.* ([0-9]+) failures.*/\1/')
  k=$(echo "$summary" | sed -E 's/^.* ([0-9]+) checks$/\1/')
  if [ "$n" -ne "$CASES_EACH" ]; then
    echo "fsm: $n cases ran at t_acc $tacc ns, not $CASES_EACH" >&2
    exit 2
  fi
  echo "fsm: t_acc $tacc ns: $n cases, $f failing, $k checks (log $log)"
  cases=$((cases + n))
  failures=$((failures + f))
done
echo "cases = $cases"
echo "failures = $failures"
