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
for bench in xor2 mux2; do
    deck=$run/$bench.sp
    {
        echo "kit cell on the $bench bench, ss, 1.08 V, 125 C"
        echo ".lib cornerMOSlv.lib mos_ss"
        echo ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        echo ".param vdd=1.08"
        echo ".temp 125"
        # the kit's cells list X first: X A B, X A0 A1 S
        sed -e '1d' -e '/^\.end$/d' \
            -e 's/^\(x[0-9]*\) \([^ ]*\) \([^ ]*\) \([^ ]*\) vdd vss npl_xor2_1/\1 \4 \2 \3 vdd vss sg13g2_xor2_1/' \
            -e 's/^\(x[0-9]*\) \([^ ]*\) \([^ ]*\) \([^ ]*\) \([^ ]*\) vdd vss npl_mux2_1/\1 \5 \2 \3 \4 vdd vss sg13g2_mux2_1/' \
            "$root/benches/$bench.sp"
        echo ".control"
        echo "set num_threads=1"
        echo "run"
        echo "quit"
        echo ".endc"
        echo ".end"
    } > "$deck"
    (cd "$run" && PDK=ihp-sg13g2 ngspice -b "$deck" > "$bench.log" 2>&1) || status=1
    figure=$(grep -E '^delay_ps *=' "$run/$bench.log" | awk '{print $3}')
    if [ -z "$figure" ] || grep -qi 'error' "$run/$bench.log"; then
        echo "$bench: no delay_ps (see $run/$bench.log)" >&2
        status=1
    else
        echo "$bench: kit cell delay_ps = $figure"
    fi
done

deck=$run/xor2_single_finger.sp
{
    echo "single-finger NOR2 and AOI21 on the xor2 bench, ss, 1.08 V, 125 C"
    echo ".lib cornerMOSlv.lib mos_ss"
    echo ".include $root/benches/cases/xor2_single_finger.sp"
    echo ".param vdd=1.08"
    echo ".temp 125"
    sed -e '1d' -e '/^\.end$/d' "$root/benches/xor2.sp"
    printf '.control\nset num_threads=1\nrun\nquit\n.endc\n.end\n'
} > "$deck"
(cd "$run" && PDK=ihp-sg13g2 ngspice -b "$deck" > xor2_single_finger.log 2>&1) || status=1
figure=$(grep -E '^delay_ps *=' "$run/xor2_single_finger.log" | awk '{print $3}')
if [ -z "$figure" ] || grep -qi 'error' "$run/xor2_single_finger.log"; then
    echo "xor2_single_finger: no delay_ps (see $run/xor2_single_finger.log)" >&2
    status=1
else
    echo "xor2 single-finger form: delay_ps = $figure"
fi
exit $status
