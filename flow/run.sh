#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/sukcco/base
reports=$work/reports/ihp-sg13g2/sukcco/base
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
cores=${NUM_CORES:-2}

# a failed run must leave no earlier reports behind
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES="$cores" \
  "${@:-finish}"

# a stage named on the command line ends the run there
[ $# -eq 0 ] || exit 0

# activity bench on the routed netlist, whose cell pins read_vcd matches by name.
# a dump of the RTL would annotate the ports alone
iverilog -g2012 -o "$work/sukcco_logic_tb.vvp" "$root/bench/sukcco_logic_tb.sv" "$results/6_final.v" \
  "$platform/verilog/sg13g2_stdcell.v"
vvp -n "$work/sukcco_logic_tb.vvp" +stream="$root/tests/cases/stream_tone.txt" +vcd="$work/sukcco_logic.vcd" \
  +summary="$work/activity.txt" >"$work/activity.log"
cat "$work/activity.log"
grep -qx "failures = 0" "$work/activity.log"

# power at the typical corner
RESULTS_DIR=$results REPORTS_DIR=$reports \
  TYPICAL_LIB_FILES=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  SUKCCO_VCD=$work/sukcco_logic.vcd SUKCCO_SUMMARY=$work/activity.txt \
  openroad -exit -no_init -threads "$cores" "$root/flow/power.tcl"
