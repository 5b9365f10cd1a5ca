#!/bin/sh
# Every bench of bench/crossings.toml at every corner of it, JOBS runs at a time (two unless given).
# Each run keeps its own folder and log, and a failed run leaves its exit code beside the log.
set -eu
out=${1:-build/crossings/runs}
jobs=${2:-2}
corners="sf_cold sf_room sf_hot fs_cold fs_room fs_hot ff_low_hot ss_high_cold ss_passives_low ff_passives_high"
benches="trim_dc tc core buffer comparator line startup psr filter rearm stab search idd"

rm -rf "$out"
mkdir -p "$out"
start=$(date +%s)
for corner in $corners; do
    for bench in $benches; do
        echo "$bench $corner"
    done
done | xargs -P "$jobs" -L 1 sh -c '
    run="$0.$1"
    start=$(date +%s)
    status=0
    signoff sim bench/crossings.toml "$0" --corner "$1" -j 1 --out "'"$out"'/$run" > "'"$out"'/$run.log" 2>&1 || status=$?
    echo "$status $(( $(date +%s) - start ))" > "'"$out"'/$run.status"
'
git describe --always --dirty > "$out/commit"
echo $(( $(date +%s) - start )) > "$out/seconds"
