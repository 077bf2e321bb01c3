#!/usr/bin/env bash
# Calibration SAR through the stock OpenROAD flow on sky130hd, then OpenSTA at the slow and fast corners
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
orfs=$work/orfs

[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || { echo "FLOW_HOME does not point at the OpenROAD flow" >&2; exit 1; }
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || { echo "PDK_ROOT does not hold sky130A" >&2; exit 1; }
command -v python3 >/dev/null || { echo "python3 is not installed" >&2; exit 1; }

orfs_make() {
  OVARC_ROOT=$root make --no-print-directory -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 "$@"
}

# A fresh work folder each time, so that no stale result is read.
rm -rf "$orfs" "$work"/sta_*.log
mkdir -p "$orfs"

# the flow's own tools and the two Liberty corners of config.mk
declare -A setting
while IFS=': ' read -r name value; do
  setting[$name]=$value
done < <(cd "$orfs" && orfs_make -s print-YOSYS_EXE print-OPENROAD_EXE print-OPENSTA_EXE \
           print-KLAYOUT_CMD print-SLOW_LIB_FILES print-FAST_LIB_FILES)
for name in YOSYS_EXE OPENROAD_EXE OPENSTA_EXE KLAYOUT_CMD; do
  [[ -x ${setting[$name]:-} ]] || { echo "$name '${setting[$name]:-}' is not installed" >&2; exit 1; }
done
for name in SLOW_LIB_FILES FAST_LIB_FILES; do
  [[ -f ${setting[$name]:-} ]] || { echo "$name '${setting[$name]:-}' is missing" >&2; exit 1; }
done

# synthesis to routed GDS, then the platform's KLayout DRC
start=$(date +%s)
if ! (cd "$orfs" && orfs_make finish drc > "$work/orfs.log" 2>&1); then
  tail -n 40 "$work/orfs.log" >&2
  echo "the OpenROAD flow failed, see $work/orfs.log" >&2
  exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s"

# each Liberty corner in its own OpenSTA session
for corner in slow fast; do
  if ! OVARC_LIB=${setting[${corner^^}_LIB_FILES]} \
       OVARC_RESULTS=$orfs/results/sky130hd/ovarc_cal/base \
       OVARC_SDC=$root/flow/ovarc_cal.sdc \
       "${setting[OPENSTA_EXE]}" -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1; then
    tail -n 20 "$work/sta_$corner.log" >&2
    echo "OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
done

python3 "$root/flow/figures.py" "$orfs" "$work/sta_slow.log" "$work/sta_fast.log"
