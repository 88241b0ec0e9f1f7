#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/khuta_cal/base
reports=$work/reports/sky130hd/khuta_cal/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# FLOW
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" KHUTA_ROOT="$root" \
    > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow failed, see $work/flow.log"
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

# TIMING AND ROUTING FIGURES
# Both corners are timed on the routed design with one nominal extraction.
cat > "$work/figures.tcl" <<EOF
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_spef $results/6_final.spef
read_sdc $root/flow/khuta_cal.sdc
set_propagated_clock [all_clocks]

set worst 1e9
foreach corner {slow fast} {
  foreach check {max min} {
    set slack [sta::worst_slack -\$check -corner \$corner]
    puts [format "%s %s slack %.3f ns" \$corner \$check \$slack]
    if {\$slack < \$worst} { set worst \$slack }
  }
}
# Flip-flop paths alone
# Every path that ends at a data pin of an edge-triggered flip-flop. The capture gate
# latch borrows time, so the worst slack over every path reads exactly zero and says
# nothing of the flip-flops.
set flops [all_registers -edge_triggered -data_pins]
if {[llength \$flops] == 0} {
  puts "no flip-flop data pins"
  exit 1
}
set flop_worst 1e9
foreach corner {slow fast} {
  foreach check {max min} {
    set ends [find_timing_paths -to \$flops -path_delay \$check -corner \$corner -group_path_count 1 -sort_by_slack]
    if {[llength \$ends] == 0} {
      puts "no flip-flop path at \$corner \$check"
      exit 1
    }
    set slack [get_property [lindex \$ends 0] slack]
    puts [format "%s %s flip-flop slack %.3f ns" \$corner \$check \$slack]
    if {\$slack < \$flop_worst} { set flop_worst \$slack }
  }
}

report_checks -path_delay min_max -corner slow -format end -group_path_count 2
report_checks -path_delay min_max -corner fast -format end -group_path_count 2

set markers 0
foreach category [[ord::get_db_block] getMarkerCategories] {
  incr markers [\$category getMarkerCount]
}
puts [format "worst_slack_ns = %.3f" \$worst]
puts [format "flop_slack_ns = %.3f" \$flop_worst]
puts "markers = \$markers"
EOF

if ! openroad -no_init -exit "$work/figures.tcl" > "$work/figures.log" 2>&1; then
  tail -n 40 "$work/figures.log"
  echo "timing report failed, see $work/figures.log"
  exit 1
fi
grep ' slack ' "$work/figures.log"
grep '^worst_slack_ns = ' "$work/figures.log"
grep '^flop_slack_ns = ' "$work/figures.log" || { echo "no flip-flop slack in $work/figures.log"; exit 1; }

test -f "$reports/5_route_drc.rpt" || { echo "no routing DRC report"; exit 1; }
markers=$(sed -n 's/^markers = //p' "$work/figures.log")
reported=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)
echo "violations = $(( markers > reported ? markers : reported ))"
