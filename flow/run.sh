#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow}
mkdir -p "$out"
out=$(cd "$out" && pwd)
results=$out/results/sky130hd/trim_logic/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

# ORFS lies in /opt/orfs/flow on this kind of machine unless FLOW_HOME says otherwise
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME ($FLOW_HOME) does not hold ORFS"

# STOCK FLOW
# The folder is emptied first, since ORFS would take results of an older run as up to date.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/timing"
mkdir -p "$out/timing"
(
    cd "$out"
    TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2
) > "$out/flow.log" 2>&1 || {
    tail -20 "$out/flow.log" >&2
    fail "ORFS stopped, see $out/flow.log"
}
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "ORFS left no $file"
done

# FINAL TIMING
# Each corner is timed in its own session, so no corner's latency leaks into the other. The
# libraries must stay those of CORNERS in config.mk, which the flow repaired against.
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) liberty=$lib/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    FLOW_RESULTS=$results FLOW_LIBERTY=$liberty FLOW_SDC=$root/flow/trim_logic.sdc \
        FLOW_REPORT=$out/timing/$corner.rpt FLOW_FIGURES=$out/timing/$corner.txt \
        openroad -no_init -no_splash -exit "$root/flow/final.tcl" > "$out/timing/$corner.log" 2>&1 || {
        tail -20 "$out/timing/$corner.log" >&2
        fail "timing at $corner stopped, see $out/timing/$corner.log"
    }
done

# FIGURES
# The worst of the two corners is printed. A missing or unreadable number fails the run.
awk '
    $2 !~ /^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/ { print "flow: " FILENAME " has no number for " $1 > "/dev/stderr"; bad = 1; next }
    { seen[FILENAME, $1] = 1 }
    $1 != "route" && (!($1 in worst) || $2 + 0 < worst[$1]) { worst[$1] = $2 + 0 }
    $1 == "route" && (!($1 in worst) || $2 + 0 > worst[$1]) { worst[$1] = $2 + 0 }
    END {
        for (file = 1; file < ARGC; file++)
            for (i = split("setup hold route", name, " "); i > 0; i--)
                if (!((ARGV[file], name[i]) in seen)) { print "flow: " ARGV[file] " has no " name[i] > "/dev/stderr"; bad = 1 }
        if (bad) exit 1
        printf "setup_slack_ns = %.4f\n", worst["setup"]
        printf "hold_slack_ns = %.4f\n", worst["hold"]
        printf "route_violations = %d\n", worst["route"]
    }
' "$out/timing/slow.txt" "$out/timing/fast.txt" || fail "the timing figures could not be read"
