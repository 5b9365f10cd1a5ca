#!/bin/sh
# Every bench of bench/crossings.toml at every corner of it, JOBS runs at a time (two unless given).
# The supply-event benches run once for each event, with its parameters. The corners, benches and events are
# those of doc/crossings.rst's writer, bench/crossings_summary.py, which lists the runs. Each run keeps its
# own folder and log, and a failed run leaves its exit code beside the log.
set -eu
out=${1:-build/crossings/runs}
jobs=${2:-2}
rm -rf "$out"
mkdir -p "$out"
start=$(date +%s)
python3 bench/crossings_summary.py --list-runs > "$out/list"
xargs -P "$jobs" -L 1 sh -c '
    run="$0.$2"
    at=""
    if [ "$3" != "-" ]; then
        for parameter in $(echo "$3" | tr , " "); do at="$at --at $parameter"; done
    fi
    start=$(date +%s)
    status=0
    signoff sim bench/crossings.toml "$1" --corner "$2" -j 1 $at --out "'"$out"'/$run" > "'"$out"'/$run.log" 2>&1 || status=$?
    echo "$status $(( $(date +%s) - start ))" > "'"$out"'/$run.status"
' < "$out/list"
git describe --always --dirty > "$out/commit"
echo $(( $(date +%s) - start )) > "$out/seconds"
