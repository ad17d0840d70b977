#!/usr/bin/env bash
# Block report cases from a routed padl_showcase
set -euo pipefail
cd "$(dirname "$0")/../../.."
results=${1:-build/padl_showcase/results/ihp-sg13g2/padl_showcase/base}
cases=tests/cases/blockreport
kit=$FLOW_HOME/platforms/ihp-sg13g2/lib
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# report CASE CORNER SDC LIBERTY...
report() {
  local name=$1 corner=$2 sdc=$3
  shift 3
  echo "make_cases: $name"
  REPORT_ODB=$results/6_final.odb REPORT_SDC=$sdc REPORT_SPEF=$results/6_final.spef \
    REPORT_LIBS="$*" REPORT_CORNER=$corner REPORT_OUT=$cases/$name.txt \
    openroad -exit -no_init -no_splash flow/report.tcl > "$work/$name.out" 2>&1

  # Name the platform by its variable, as the Makefile does
  sed -i "s#$FLOW_HOME/#\$FLOW_HOME/#" "$cases/$name.txt"
}

# constraints with one line added
variant() {
  cp "$results/6_final.sdc" "$work/$1.sdc"
  echo "$2" >> "$work/$1.sdc"
}
variant late_outputs "set_output_delay 1.2 -clock clk [all_outputs]"
variant slew_everywhere "set_max_transition 0.075 [current_design]"
variant slew_ports "set_max_transition 0.05 [all_outputs]"

typ="$kit/sg13g2_stdcell_typ_1p20V_25C.lib build/lib/padl_typ_1p20V_25C.lib"
slow="$kit/sg13g2_stdcell_slow_1p08V_125C.lib build/lib/padl_slow_1p08V_125C.lib"
report typ typ "$results/6_final.sdc" $typ
report slow slow "$results/6_final.sdc" $slow
report no_padl_liberty typ "$results/6_final.sdc" "$kit/sg13g2_stdcell_typ_1p20V_25C.lib"
report late_outputs typ "$work/late_outputs.sdc" $typ
report slew_everywhere slow "$work/slew_everywhere.sdc" $slow
report slew_ports slow "$work/slew_ports.sdc" $slow
