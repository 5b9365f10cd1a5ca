#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-}}
if [ -z "$out" ]; then
    echo "logic.sh: give an output folder, or run under signoff with SIGNOFF_DIR set" >&2
    exit 2
fi
mkdir -p "$out"
cd "$out"

# Icarus 13 is in /usr/local/bin, and /usr/bin has an older one
PATH=/usr/local/bin:$PATH
export PATH

# COMPILE
for top in logic_tb logic_reset_tb; do
    if ! iverilog -g2012 -Wall -s "$top" -o "$top.vvp" \
        "$root"/rtl/*.sv "$root/model/wander_volt.sv" "$root/bench/$top.sv" > "$top.compile.log" 2>&1; then
        cat "$top.compile.log" >&2
        echo "logic.sh: $top does not compile" >&2
        exit 1
    fi
    cat "$top.compile.log" >&2
done

# SIMULATE
status=0
for top in logic_tb logic_reset_tb; do
    if ! vvp -n "$top.vvp" > "$top.log" 2>&1; then
        echo "logic.sh: $top ended with an error" >&2
        status=1
    fi
    grep '^FAIL' "$top.log" >&2 || true
    if grep -Eiq '(^|[^a-z])(error|fatal)([^a-z]|$)' "$top.log"; then
        grep -Ei '(^|[^a-z])(error|fatal)([^a-z]|$)' "$top.log" >&2
        status=1
    fi
done

# FIGURES
# Each figure must be printed exactly once, and a bench that ran no check gives none.
for figure in logic_tb:bench_checks logic_tb:bench_failures logic_reset_tb:reset_samples logic_reset_tb:reset_x_outputs; do
    log=${figure%%:*}.log
    name=${figure#*:}
    lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
    if [ "$(printf '%s\n' "$lines" | grep -c .)" -ne 1 ]; then
        echo "logic.sh: $log does not give $name once" >&2
        status=1
        continue
    fi
    case $name in
        bench_checks|reset_samples)
            if [ "${lines#* = }" -eq 0 ]; then
                echo "logic.sh: $log ran no check" >&2
                status=1
            fi ;;
    esac
    echo "$lines"
done

exit $status
