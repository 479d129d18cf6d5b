#!/usr/bin/env bash
# Runs the xor2 and mux2 benches at the slow corner on the kit's sg13g2_xor2_1 and sg13g2_mux2_1 (schematic
# netlists), and the xor2 bench on the single-finger form of benches/cases/xor2_single_finger.sp
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
: "${PDK_ROOT:?PDK_ROOT must be set}"
run=$root/build/kitcells
mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
status=0

# run NAME LABEL NETLIST BENCH [SED-EXPRESSION...]: the bench at ss, 1.08 V, 125 C on NETLIST
run() {
    local name=$1 label=$2 netlist=$3 bench=$4
    shift 4
    local deck=$run/$name.sp
    {
        echo "$label on the $bench bench, ss, 1.08 V, 125 C"
        echo ".lib cornerMOSlv.lib mos_ss"
        echo ".include $netlist"
        echo ".param vdd=1.08"
        echo ".temp 125"
        sed -e '1d' -e '/^\.end$/d' "$@" "$root/benches/$bench.sp"
        printf '.control\nset num_threads=1\nrun\nquit\n.endc\n.end\n'
    } > "$deck"
    (cd "$run" && PDK=ihp-sg13g2 ngspice -b "$deck" > "$name.log" 2>&1) || status=1
    local figure
    figure=$(grep -E '^delay_ps *=' "$run/$name.log" | awk '{print $3}')
    if [ -z "$figure" ] || grep -qi 'error' "$run/$name.log"; then
        echo "$name: no delay_ps (see $run/$name.log)" >&2
        status=1
    else
        echo "$label: delay_ps = $figure"
    fi
}

# the kit's cells list X first: X A B, X A0 A1 S
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
run xor2 "sg13g2_xor2_1" "$kit" xor2 \
    -e 's/^\(x[0-9]*\) \([^ ]*\) \([^ ]*\) \([^ ]*\) vdd vss npl_xor2_1/\1 \4 \2 \3 vdd vss sg13g2_xor2_1/'
run mux2 "sg13g2_mux2_1" "$kit" mux2 \
    -e 's/^\(x[0-9]*\) \([^ ]*\) \([^ ]*\) \([^ ]*\) \([^ ]*\) vdd vss npl_mux2_1/\1 \5 \2 \3 \4 vdd vss sg13g2_mux2_1/'
run xor2_single_finger "single-finger NOR2 into AOI21" "$root/benches/cases/xor2_single_finger.sp" xor2
exit $status
