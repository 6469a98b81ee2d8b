#!/bin/sh
# =============================================================================
#  run.sh      felpre_ctrl through the stock OpenROAD flow
# =============================================================================
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build}/flow

for tool in yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done
if [ ! -f "${FLOW_HOME:-}/Makefile" ]; then
    echo "flow: no OpenROAD flow in FLOW_HOME (${FLOW_HOME:-unset})" >&2
    exit 1
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# Yosys's abc hangs under a long TMPDIR, so the flow runs with /tmp.
export PROJECT_ROOT="$root" WORK_HOME="$work" TMPDIR=/tmp NUM_CORES=2
started=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    echo "flow: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "# flow: $(( $(date +%s) - started )) s"

cd "$root"
python3 -m felpre.flow "$work"
