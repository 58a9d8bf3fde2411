#!/usr/bin/env bash
# ctrl_test: bq_ctrl's self-checking bench in Icarus (architecture, Logic and flow), as a
# command bench with no corners. Run from the project's root:
#     bash benches/ctrl_test.sh
# It works in $SIGNOFF_DIR when set (signoff), else in build/ctrl_test; compiles
# rtl/bq_ctrl.sv with tests/ctrl/afe_beh.sv and tests/ctrl/tb_bq_ctrl.sv (iverilog -g2012),
# runs vvp, prints each failed check and unknown output the bench reports, and then the
# figures failures and unknown_outputs. It exits non-zero if a tool is missing, the
# compilation fails, vvp fails, the bench does not print its finish line, or either figure
# is missing, repeated or not an integer.
set -u -o pipefail

die() { echo "ctrl_test: $*" >&2; exit 1; }

for f in rtl/bq_ctrl.sv tests/ctrl/afe_beh.sv tests/ctrl/tb_bq_ctrl.sv; do
  [ -f "$f" ] || die "$f not found (run from the project's root)"
done
for t in iverilog vvp; do
  command -v "$t" >/dev/null 2>&1 || die "$t not on PATH"
done

root=$(pwd)
dir=${SIGNOFF_DIR:-build/ctrl_test}
mkdir -p "$dir" || die "cannot make $dir"
cd "$dir" || die "cannot enter $dir"

if ! iverilog -g2012 -Wall -s tb_bq_ctrl -o tb_bq_ctrl.vvp \
    "$root/rtl/bq_ctrl.sv" "$root/tests/ctrl/afe_beh.sv" "$root/tests/ctrl/tb_bq_ctrl.sv" \
    > iverilog.log 2>&1; then
  cat iverilog.log >&2
  die "compilation failed (iverilog.log in $dir)"
fi

vvp -n tb_bq_ctrl.vvp > tb_bq_ctrl.log 2>&1
rc=$?
# the bench's findings, as it wrote them
grep -E '^(FAIL|UNKNOWN|conversion|power-up|note|tb_bq_ctrl:)' tb_bq_ctrl.log
[ "$rc" -eq 0 ] || die "vvp ended with status $rc (tb_bq_ctrl.log in $dir)"
grep -qx 'tb_bq_ctrl finished' tb_bq_ctrl.log || die "the bench did not print its finish line (tb_bq_ctrl.log in $dir)"

for name in failures unknown_outputs; do
  n=$(grep -cE "^$name = " tb_bq_ctrl.log)
  [ "$n" -eq 1 ] || die "$name printed $n times, expected once"
  v=$(sed -nE "s/^$name = ([0-9]+)\$/\1/p" tb_bq_ctrl.log)
  [ -n "$v" ] || die "$name not parsed: $(grep -E "^$name = " tb_bq_ctrl.log)"
  echo "$name = $v"
done
