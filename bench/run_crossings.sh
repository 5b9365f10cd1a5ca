#!/bin/sh
# Every bench of bench/crossings.toml at every corner of it, JOBS runs at a time (two unless given).
# The supply-event benches run once for each event, with its parameters. Each run keeps its own folder and
# log, and a failed run leaves its exit code beside the log.
set -eu
out=${1:-build/crossings/runs}
jobs=${2:-2}
corners="sf_cold sf_room sf_hot fs_cold fs_room fs_hot ff_low_hot ss_high_cold ss_passives_low ff_passives_high"
benches="trim_dc tc core buffer comparator line startup psr filter rearm stab search idd"

# EVENTS
# name, bench and parameters of each supply event, as the rows of signoff/wander_volt.toml give them
events="ramp_10u ramp ramp=10u,stall=0
ramp_100u ramp ramp=100u,stall=0
ramp_1m ramp ramp=1m,stall=0
ramp_10m ramp ramp=10m,stall=0
ramp_100m ramp ramp=100m,stall=0
stall_1 ramp ramp=100u,stall=1
stall_2 ramp ramp=100u,stall=2
dip_2u dip low=0.4,edge=1u,hold=2u
dip_20u dip low=0.4,edge=1u,hold=20u
dip_200u dip low=0.4,edge=1u,hold=200u
dip_1m dip low=0.4,edge=1u,hold=1m
dip_slow dip low=0.4,edge=1m,hold=1m
dip_shallow dip low=1.0,edge=1u,hold=200u"

rm -rf "$out"
mkdir -p "$out"
start=$(date +%s)
{
    for corner in $corners; do
        for bench in $benches; do
            echo "$bench $bench $corner -"
        done
        echo "$events" | while read -r name bench parameters; do
            echo "$name $bench $corner $parameters"
        done
    done
} | xargs -P "$jobs" -L 1 sh -c '
    run="$0.$2"
    at=""
    if [ "$3" != "-" ]; then
        for parameter in $(echo "$3" | tr , " "); do at="$at --at $parameter"; done
    fi
    start=$(date +%s)
    status=0
    signoff sim bench/crossings.toml "$1" --corner "$2" -j 1 $at --out "'"$out"'/$run" > "'"$out"'/$run.log" 2>&1 || status=$?
    echo "$status $(( $(date +%s) - start ))" > "'"$out"'/$run.status"
'
git describe --always --dirty > "$out/commit"
echo $(( $(date +%s) - start )) > "$out/seconds"
