#!/bin/sh
# Runs passgate_mux2.sp in build/doccase and prints its measurements
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
deck="$root/benches/cases/passgate_mux2.sp"
run="$root/build/doccase"
: "${PDK_ROOT:?PDK_ROOT is not set}"
command -v ngspice >/dev/null || { echo "ngspice not found" >&2; exit 1; }

mkdir -p "$run"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
cd "$run"
rm -f passgate_mux2.log

if ! PDK=ihp-sg13g2 ngspice -b "$deck" >passgate_mux2.log 2>&1; then
    tail -20 passgate_mux2.log >&2
    echo "ngspice failed on $deck" >&2
    exit 1
fi
if grep -Eiq 'error|failed|timestep too small' passgate_mux2.log; then
    grep -Ei 'error|failed|timestep too small' passgate_mux2.log >&2
    echo "ngspice reported a failure, see $run/passgate_mux2.log" >&2
    exit 1
fi

# every .meas and every let of the deck must print exactly one number
names=$(sed -n -e 's/^\.meas tran \([a-z0-9_]*\) .*/\1/p' "$deck")
status=0
for name in $names; do
    found=$(grep -Ec "^ *$name *= *[-+0-9.eE]+" passgate_mux2.log || true)
    if [ "$found" != 1 ]; then
        echo "$name: $found values in the log" >&2
        status=1
    fi
done
[ "$status" = 0 ] || exit 1

# delays and slews in ps, charges in fC, capacitances in fF
for name in $names; do
    grep -E "^ *$name *= *[-+0-9.eE]+" passgate_mux2.log | head -1 |
        awk -v name="$name" '{
            sub(/^[^=]*= */, ""); value = $1 + 0
            if (name ~ /^q_/) printf "%-16s %8.2f fC\n", name, value * 1e15
            else if (name ~ /^cin_/) printf "%-16s %8.2f fF\n", name, value * 1e15
            else printf "%-16s %8.1f ps\n", name, value * 1e12
        }'
done
