#!/usr/bin/env bash
# tatflash logic through the stock OpenROAD-flow-scripts (sky130hd), then its routed layout timed
# at the slow and fast corners and checked for violations.
#
#   flow/run_flow.sh [TOP] [WORK]
#     TOP   tf_logic (default) or tf_convert
#     WORK  build folder, emptied first (default: $SIGNOFF_DIR/flow in a sign-off run, else
#           build/flow/TOP)
#
# Needs FLOW_HOME (the flow) and PDK_ROOT (the kit). NUM_CORES: as set, else nproc, but at most 2
# inside CI or a sign-off run (other benches run beside it). Leaves in WORK: flow.log (the flow's make), the
# flow's logs/ reports/ results/, final.log (flow/sta_final.tcl on 6_final.odb) and time.log
# (wall and CPU time of the flow). Prints the figures of final.log; exits non-zero when the flow
# fails or a figure is missing.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
top=${1:-tf_logic}
if [[ -n "${SIGNOFF_DIR:-}" ]]; then work=${2:-$SIGNOFF_DIR/flow}; else work=${2:-$root/build/flow/$top}; fi
: "${FLOW_HOME:?FLOW_HOME must point at the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the kits}"
case $top in
    tf_logic|tf_convert) ;;
    *) echo "run_flow.sh: unknown top '$top' (tf_logic or tf_convert)" >&2; exit 2 ;;
esac

cores=${NUM_CORES:-$(nproc)}
if [[ -n "${CI:-}" || -n "${SIGNOFF_DIR:-}" ]] && (( cores > 2 )); then cores=2; fi

case $(realpath -m "$work") in
    /|"$root"|"$HOME") echo "run_flow.sh: refusing to empty $work" >&2; exit 2 ;;
esac
rm -rf "$work"
mkdir -p "$work"
cd "$work"
export TF_ROOT=$root TF_TOP=$top
# Yosys's abc hangs under a long TMPDIR.
export TMPDIR=/tmp

start=$(date +%s.%N)
status=0
/usr/bin/time -f 'flow_user_s = %U\nflow_sys_s = %S\nflow_wall_s = %e' -o time.log \
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES="$cores" \
    finish > flow.log 2>&1 || status=$?
if (( status != 0 )); then
    tail -n 40 flow.log >&2
    echo "run_flow.sh: the flow failed (exit $status), see $work/flow.log" >&2
    exit 1
fi

final=results/sky130hd/$top/base/6_final.odb
[[ -f $final ]] || { echo "run_flow.sh: no $final" >&2; exit 1; }
openroad -exit -no_init -no_splash -threads "$cores" "$root/flow/sta_final.tcl" > final.log 2>&1 || {
    tail -n 40 final.log >&2
    echo "run_flow.sh: the final timing and checks failed, see $work/final.log" >&2
    exit 1
}

for name in setup_slack_ns hold_slack_ns violations cells area_um2; do
    n=$(grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" final.log || true)
    [[ $n == 1 ]] || { echo "run_flow.sh: figure $name found $n times in $work/final.log" >&2; exit 1; }
done
for name in flow_user_s flow_sys_s flow_wall_s; do
    grep -qE "^$name = [0-9.]+$" time.log || { echo "run_flow.sh: no $name in time.log" >&2; exit 1; }
done

echo "flow of $top in $work"
echo "num_cores = $cores"
grep -E '^[a-z0-9_]+ = ' final.log
cat time.log
awk -v s="$start" -v e="$(date +%s.%N)" 'BEGIN { printf "run_wall_s = %.1f\n", e - s }'
