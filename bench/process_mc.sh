#!/bin/sh
# trim_dc with the kit's process statistics and mismatch together, one fixed seed a sample, JOBS at a time (two unless given).
# signoff's --samples draws mismatch alone, so this deck loads the kit's mc section itself.
set -eu
deck=$1         # a trim_dc run.sp written by signoff, with its cells.spice beside it
out=$2
samples=${3:-100}
jobs=${4:-2}

rm -rf "$out"
mkdir -p "$out"
start=$(date +%s)
cells=$(dirname "$deck")/cells.spice
test -s "$deck" && test -s "$cells"

# HEADER
# The mc section sets MC_PR_SWITCH=1 and MC_MM_SWITCH=0, so mismatch is switched on after it.
# Probe devices show both draws. Two small ones move apart by mismatch. A short, wide one follows the
# critical dimensions, which is most of what the kit's process statistics vary, and two controls with
# mismatch off (seeds 1 and 2) show that process alone moves it.
# The seed goes in .option seed, because two runs with one rndseed set from the command line drew differently.
# itl1 as in the configurations: every DC point starts from scratch in HSPICE mode (design notes, Cause of the
# slow DC points).
{
    echo "* trim_dc with process statistics and mismatch, 1.8 V, 27 C"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice mc"
    echo ".param MC_MM_SWITCH=1"
    echo ".option seed=SEED gmin=1e-15 itl1=500"
    echo ".temp 27"
    echo ".param vdd=1.8"
    echo ".include cells.spice"
    echo "vprobe_g probe_g 0 0.6"
    echo "vprobe_a probe_a 0 0.9"
    echo "xprobe_a probe_a probe_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    echo "vprobe_b probe_b 0 0.9"
    echo "xprobe_b probe_b probe_g 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58"
    echo "vprobe_c probe_c 0 0.9"
    echo "xprobe_c probe_c probe_g 0 0 sky130_fd_pr__nfet_01v8 w=7 l=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58"
} > "$out/header.sp"

# BODY
# signoff's deck between its header and its trailer, which sets the switches back to 0 after .endc
sed -n '/^\.include cells\.spice$/,$p' "$deck" | sed '1d' | sed '/^\.endc$/,/^\.end$/{/^\.param/d}' |
    sed '/^\.endc$/i\
op\
let probe_a_ua = -i(vprobe_a) * 1e6\
let probe_b_ua = -i(vprobe_b) * 1e6\
let probe_c_ua = -i(vprobe_c) * 1e6\
echo "probe_a_ua = $&probe_a_ua"\
echo "probe_b_ua = $&probe_b_ua"\
echo "probe_c_ua = $&probe_c_ua"' > "$out/body.sp"
grep -q probe_a_ua "$out/body.sp"

# SAMPLES
{ seq 1 "$samples"; echo process_only_1; echo process_only_2; } | xargs -P "$jobs" -I {} sh -c '
    name={}
    case $name in
        process_only_*) folder="'"$out"'/$name" seed=${name#process_only_} switch=0 ;;
        *) folder="'"$out"'/sample_$name" seed=$name switch=1 ;;
    esac
    mkdir -p "$folder"
    sed "s/^\.option seed=SEED /.option seed=$seed /; s/^\.param MC_MM_SWITCH=1$/.param MC_MM_SWITCH=$switch/" \
        "'"$out"'/header.sp" | cat - "'"$out"'/body.sp" > "$folder/run.sp"
    cp "'"$cells"'" "$folder/cells.spice"
    status=0
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || status=$?
    if [ $status -eq 0 ]; then
        SIGNOFF_DIR="$folder" SIGNOFF_VDD=1.8 python3 bench/measure.py trim_dc 0.700 > "$folder/post.log" 2>&1 || status=$?
    fi
    echo $status > "$folder/status"
'
git describe --always --dirty > "$out/commit"
echo $(( $(date +%s) - start )) > "$out/seconds"
