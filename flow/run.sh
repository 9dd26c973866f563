#!/usr/bin/env bash
# Logic through the stock OpenROAD flow
set -euo pipefail

fail() {
  echo "error: $*" >&2
  exit 1
}

# Check the tools and the flow
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null || fail "missing tool: $tool"
done
[ -f "${FLOW_HOME:-}/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -f flow/config.mk ] && [ -f flow/constraint.sdc ] || fail "run from the project root"

root=$PWD
work=$root/build/flow
platform=ihp-sg13g2
design=aardec_logic
results=$work/results/$platform/$design/base
reports=$work/reports/$platform/$design/base
logs=$work/logs/$platform/$design/base
libraries=$FLOW_HOME/platforms/$platform/lib

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Run the flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "== flow: $stage"
  if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PLATFORM=$platform \
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 "$stage" >>"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped in $stage (log: build/flow/flow.log)"
  fi
done
for file in 6_final.odb 6_final.spef; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# Count detailed-route violations in the log and in the report, which must agree
echo "== counting routing violations"
[ -f "$logs/5_2_route.log" ] || fail "no detailed-route log"
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-route DRC report"
drc_log=$(grep -E '^\[INFO DRT-0199\] +Number of violations = [0-9]+\.$' "$logs/5_2_route.log" | tail -n 1 \
  | sed -E 's/.*= ([0-9]+)\.$/\1/' || true)
[ -n "$drc_log" ] || fail "no violation count in the detailed-route log"
drc_report=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
if [ -s "$reports/5_route_drc.rpt" ] && [ "$drc_report" = 0 ]; then
  fail "the detailed-route DRC report holds no violation that can be read"
fi
[ "$drc_log" = "$drc_report" ] || fail "the route log gives $drc_log violations and its report $drc_report"

# Time the routed design at each corner with its own Liberty and the extracted parasitics
cat >"$work/report.tcl" <<'EOF'
proc finite { value } {
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    puts "error: no slack ($value)"
    exit 1
  }
  return [format %.4f $value]
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc flow/constraint.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# List unconstrained endpoints, loops and unclocked registers
check_setup -verbose

# Report slew, capacitance and fanout first, because the fanout count alone crashes OpenROAD here
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "result setup [finite [worst_slack -max]]"
puts "result hold [finite [worst_slack -min]]"
puts "result electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]"

# Check the placement and the antenna rule on the routed wires
if { [catch { check_placement -verbose } message] } {
  puts "placement failure: $message"
  puts "result placement 1"
} else {
  puts "result placement 0"
}
puts "result antenna [check_antennas]"

report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
EOF

declare -A figure
for corner in slow fast; do
  echo "== timing the $corner corner"
  case $corner in
    slow) liberty=$libraries/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$libraries/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$reports/timing_$corner.log
  if ! FLOW_LIBERTY=$liberty FLOW_RESULTS=$results \
      openroad -exit -no_splash -no_init -threads 1 "$work/report.tcl" >"$log" 2>&1; then
    cat "$log" >&2
    fail "timing at the $corner corner stopped"
  fi
  # Count a failed placement check as a violation, and stop on any other error or warning
  problems=$(grep -Ei '^(\[)?(error|warning)' "$log" | grep -v '^\[ERROR DPL-' || true)
  if [ -n "$problems" ]; then
    echo "$problems" >&2
    fail "timing at the $corner corner reported a problem (log: ${log#$root/})"
  fi
  for name in setup hold electrical placement antenna; do
    value=$(grep -E "^result $name -?[0-9.]+$" "$log" | awk '{print $3}' || true)
    [ -n "$value" ] || fail "no $name result at the $corner corner"
    figure[$name.$corner]=$value
  done
done

# Report each corner, then the worst of both
lower() { awk -v a="$1" -v b="$2" 'BEGIN { printf "%.4f\n", (a < b) ? a : b }'; }
for corner in slow fast; do
  echo "setup_slack_${corner}_ns = ${figure[setup.$corner]}"
  echo "hold_slack_${corner}_ns = ${figure[hold.$corner]}"
done
electrical=$((figure[electrical.slow] + figure[electrical.fast]))
echo "drc_violations = $drc_log"
echo "placement_violations = ${figure[placement.slow]}"
echo "antenna_violations = ${figure[antenna.slow]}"
echo "electrical_violations = $electrical"
echo "violations = $((drc_log + figure[placement.slow] + figure[antenna.slow] + electrical))"
echo "setup_slack_ns = $(lower "${figure[setup.slow]}" "${figure[setup.fast]}")"
echo "hold_slack_ns = $(lower "${figure[hold.slow]}" "${figure[hold.fast]}")"
