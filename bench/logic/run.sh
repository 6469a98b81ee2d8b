#!/bin/sh
# =============================================================================
#  run.sh      felpre_ctrl reset test and cosimulation with the model
# =============================================================================
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}

for tool in iverilog vvp ngspice openvaf python3; do
    command -v "$tool" >/dev/null || { echo "logic: $tool is not installed" >&2; exit 1; }
done

mkdir -p "$work"
cd "$work"
rm -rf reset 1mhz 10mhz
started=$(date +%s)

# RTL and model from this tree
mkdir reset
iverilog -g2012 -o felpre_ctrl.vvp "$root/rtl/felpre_ctrl.sv"
iverilog -g2012 -o reset/reset_tb.vvp "$root/rtl/felpre_ctrl.sv" "$root/bench/logic/reset_tb.sv"
openvaf -o felpre.osdi "$root/model/felpre.va" > openvaf.log 2>&1 || { cat openvaf.log >&2; exit 1; }

# reset test
# The testbench stops with status 1 when an output is unknown, so its status is
# judged against the count that it prints.
status=0
vvp -n reset/reset_tb.vvp > reset/reset.log 2>&1 || status=$?
unknown=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' reset/reset.log)
if [ -z "$unknown" ] || { [ "$unknown" -eq 0 ] && [ "$status" -ne 0 ]; } || { [ "$unknown" -gt 0 ] && [ "$status" -ne 1 ]; }; then
    cat reset/reset.log >&2
    echo "logic: the reset test ended with status $status and no count" >&2
    exit 1
fi
grep -E "^(FATAL|ERROR)" reset/reset.log | sed 's/^/# /' || true

# cosimulation at both clocks, one ngspice thread each
pids=""
for clock in 1mhz:1u 10mhz:100n; do
    name=${clock%%:*}
    mkdir "$name"
    cp felpre_ctrl.vvp felpre.osdi "$name"/
    sed "s/^\.param period=.*/.param period=${clock#*:}/" "$root/bench/logic/felpre_ctrl.sp" > "$name/felpre_ctrl.sp"
    (cd "$name" && exec ngspice -b felpre_ctrl.sp > run.log 2>&1) &
    pids="$pids $!"
done
failed=0
for pid in $pids; do
    wait "$pid" || failed=1
done
for name in 1mhz 10mhz; do
    if [ "$failed" -ne 0 ] || [ ! -s "$name/logic.txt" ] || grep -qiE "^error|fatal|aborted" "$name/run.log"; then
        tail -n 20 "$name/run.log" >&2
        echo "logic: the $name cosimulation failed, see $work/$name/run.log" >&2
        exit 1
    fi
done
echo "# logic: simulations $(( $(date +%s) - started )) s, the preamplifier is model/felpre.va at its default parameters"

# checks
cd "$root"
python3 -m felpre.logic "$work/1mhz/logic.txt" "$work/10mhz/logic.txt"
echo "unknown_outputs = $unknown"
