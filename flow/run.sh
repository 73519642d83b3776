#!/bin/sh
# ms_top through the stock ORFS flow on ASAP7, then timing at each Liberty corner alone
# run.sh [WORK [synth|layout]]: synthesis with the derate reading, the rest, or both
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${1:-$root/build/flow/run}" && cd "${1:-$root/build/flow/run}" && pwd)
threads=${FLOW_THREADS:-1}
step=${2:-all}
case $step in all | synth | layout) ;; *) echo "run.sh: no step $step" >&2; exit 2 ;; esac
orfs="make --no-print-directory -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk PROJECT_ROOT=$root WORK_HOME=$work"

# One make call reads every setting we need, because each call costs most of a CPU-second.
settings=$($orfs print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR print-SLOW_LIB_FILES print-FAST_LIB_FILES)
setting() { echo "$settings" | sed -n "s/^$1: //p"; }
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# synthesis and the derate in force
# The bench reads derate_synth.sdc between the two steps, so that a derate under the
# specification stops the flow before the floorplan.
if [ "$step" != layout ]; then
  $orfs NUM_CORES="$threads" synth
  TIMING_LIBRARIES="$(setting SLOW_LIB_FILES)" RESULTS_DIR=$results DERATE_SDC=$reports/derate_synth.sdc \
    openroad -no_splash -threads 1 -exit "$root/flow/derate.tcl" > "$logs/derate_synth.log" 2>&1
fi
[ "$step" != synth ] || exit 0

# flow
# We stop at ORFS's final report, which writes 6_final.odb and 6_final.spef, and leave out the
# GDS merge of the finish target because nothing reads the GDS. make lvs fails as installed.
$orfs NUM_CORES="$threads" "$logs/6_report.log"

# timing
# Each corner is timed in a session of its own, with its own Liberty list only. OpenSTA warns
# that the fast list has XOR and half-adder arcs that the slow list lacks.
for corner in slow fast; do
  libraries=$(setting $(echo $corner | tr a-z A-Z)_LIB_FILES)
  TIMING_CORNER=$corner TIMING_LIBRARIES="$libraries" TIMING_SDC=$root/flow/constraints.sdc \
    RESULTS_DIR=$results openroad -no_splash -threads 1 -exit "$root/flow/timing.tcl" \
    > "$reports/timing_$corner.rpt"
done

# picture
QT_QPA_PLATFORM=offscreen RESULTS_DIR=$results IMAGE=$reports/logic_layout.png \
  openroad -no_splash -exit "$root/flow/image.tcl" > "$reports/image.log" 2>&1
