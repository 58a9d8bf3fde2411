#!/usr/bin/env bash
# ctrl_flow: bq_ctrl through the stock OpenROAD-flow-scripts (sky130hd, flow/config.mk), then
# its own timing at each Liberty corner (flow/ctrl_sta.tcl) and its routed netlist in the
# kit's cell SPICE (flow/gl_spice.py). Prints, as "name = number":
#   route_violations   the detailed router's violation count of the final route
#   slack_slow_ns      the worse of worst setup and worst hold slack, slow corner, 5 % derate
#   slack_fast_ns      the same at the fast corner
# and setup/hold at each corner, the cell count and area, and the flow's wall time.
# Works in $SIGNOFF_DIR when set, else build/ctrl_flow. With --update, copies the netlist to
# cells/bq_ctrl_gl.spice (make flow). Exits non-zero if the flow fails or a figure is missing.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
update=0
case "${1:-}" in
  --update) update=1 ;;
  "") ;;
  *) echo "ctrl_flow: unknown argument '$1' (only --update)" >&2; exit 2 ;;
esac

die() { echo "ctrl_flow: $*" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || die "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd" ] || die "PDK_ROOT has no sky130A sky130_fd_sc_hd"
for tool in make yosys openroad python3; do
  command -v "$tool" >/dev/null || die "$tool is not on PATH"
done
[ -f "$root/rtl/bq_ctrl.sv" ] || die "rtl/bq_ctrl.sv is missing"

work=${SIGNOFF_DIR:-$root/build/ctrl_flow}
orfs=$work/orfs
rm -rf "$orfs"
mkdir -p "$orfs"
export TMPDIR=/tmp
results=$orfs/results/sky130hd/bq_ctrl/base
logs=$orfs/logs/sky130hd/bq_ctrl/base
reports=$orfs/reports/sky130hd/bq_ctrl/base

# the stock flow, two threads; its output in flow.log
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
     BQ_ROOT="$root" NUM_CORES=2 finish >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  die "the flow failed (log: $work/flow.log)"
fi
wall=$(( $(date +%s) - start ))

for f in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.def" \
         "$results/6_final.spef" "$logs/5_2_route.log" "$reports/5_route_drc.rpt"; do
  [ -f "$f" ] || die "$f is missing after the flow"
done

# route_violations: the last count the detailed router logged (the final route, after any
# antenna repair re-route), checked against the entries of its final report
viol=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 |
       sed -E 's/.*Number of violations = ([0-9]+).*/\1/') || true
[[ "$viol" =~ ^[0-9]+$ ]] || die "no violation count in $logs/5_2_route.log"
rpt=$(grep -cE '^[[:space:]]*violation type:' "$reports/5_route_drc.rpt") || true
[[ "$rpt" =~ ^[0-9]+$ ]] || die "$reports/5_route_drc.rpt can't be read"
[ "$rpt" -eq "$viol" ] || die "the router logged $viol violations, its report lists $rpt"

# timing, one Liberty corner loaded at a time (the flow's own slow and fast views)
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) libfile=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
    fast) libfile=$lib/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
  esac
  grep -q "$(basename "$libfile")" "$root/flow/config.mk" || die "$corner Liberty differs from flow/config.mk"
  log=$work/sta_$corner.log
  if ! BQ_ROOT="$root" BQ_RESULTS="$results" BQ_LIB="$libfile" BQ_CORNER=$corner \
       openroad -no_init -no_splash -threads 1 -exit "$root/flow/ctrl_sta.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    die "timing at $corner failed (log: $log)"
  fi
  # ctrl_sta.tcl fails on an unannotated loaded net or an unclean check_setup itself
  if grep -qE '^\[ERROR|^Error' "$log"; then die "errors in $log"; fi
  setup=$(sed -nE "s/^sta_${corner}_setup_ns = (-?[0-9.]+)$/\1/p" "$log")
  hold=$(sed -nE "s/^sta_${corner}_hold_ns = (-?[0-9.]+)$/\1/p" "$log")
  [[ "$setup" =~ ^-?[0-9]+\.[0-9]+$ && "$hold" =~ ^-?[0-9]+\.[0-9]+$ ]] ||
    die "no setup or hold slack in $log"
  echo "setup_${corner}_ns = $setup"
  echo "hold_${corner}_ns = $hold"
  slack[$corner]=$(python3 -c "print(f'{min($setup, $hold):.4f}')")
done

# cells and area of the logic (tap and fill left out), from the routed netlist and the LEF
area=$(python3 - "$results/6_final.v" "$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef" <<'EOF'
import re, sys
size = {}
cell = None
for line in open(sys.argv[2]):
    w = line.split()
    if w[:1] == ["MACRO"]: cell = w[1]
    elif w[:1] == ["SIZE"] and cell: size[cell] = float(w[1]) * float(w[3])
cells = re.findall(r"^\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", open(sys.argv[1]).read(), re.M)
if not cells: sys.exit("no cells in " + sys.argv[1])
missing = {c for c in cells if c not in size}
if missing: sys.exit(f"no LEF size for {sorted(missing)}")
print(len(cells), f"{sum(size[c] for c in cells):.1f}")
EOF
) || die "cell count and area can't be read"
read -r ncells cellarea <<<"$area"

# the routed netlist in the kit's cell SPICE, in the work folder; --update copies it to cells/
rev=$(git -C "$root" rev-parse --short HEAD 2>/dev/null || echo "no commit")
rtlsum=$(sha256sum "$root/rtl/bq_ctrl.sv" | cut -c1-12)
python3 "$root/flow/gl_spice.py" "$results/6_final.v" "$results/6_final.def" "$work/bq_ctrl_gl.spice" \
  --run "the flow of $(date -u +%Y-%m-%d) on rtl/bq_ctrl.sv sha256 $rtlsum (HEAD $rev)" >&2 ||
  die "the SPICE netlist can't be written"
if [ "$update" = 1 ]; then
  cp "$work/bq_ctrl_gl.spice" "$root/cells/bq_ctrl_gl.spice"
  echo "ctrl_flow: cells/bq_ctrl_gl.spice written" >&2
elif ! diff -q <(grep -v '^\*' "$work/bq_ctrl_gl.spice") \
               <(grep -v '^\*' "$root/cells/bq_ctrl_gl.spice" 2>/dev/null) >/dev/null; then
  echo "note: cells/bq_ctrl_gl.spice differs from this run's netlist ($work/bq_ctrl_gl.spice): run make flow"
fi

echo "cells = $ncells"
echo "cell_area_um2 = $cellarea"
echo "flow_wall_s = $wall"
echo "route_violations = $viol"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
