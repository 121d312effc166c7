#!/bin/sh
# usage: run.sh deck case corner temp vdd period [start [ramp [en]]]
# writes a copy of the deck for one corner under build/phases/case and runs it there
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
deck=$1 case=$2 corner=$3 temp=$4 vdd=$5 period=$6 start=${7:-0} ramp=${8:-1u} en=${9:-1}
folder=$root/build/phases/$case
mkdir -p "$folder"
echo "set ngbehavior=hsa" > "$folder/.spiceinit"
sed -e "s| tt\$| $corner|" \
    -e "s|^\.temp 27\$|.temp $temp|" \
    -e "s|^\.param vdd = 1.8\$|.param vdd = $vdd|" \
    -e "s|^\.param period = 286n\$|.param period = $period|" \
    -e "s|^\.param start = 0\$|.param start = $start|" \
    -e "s|^\.param ramp = 1u\$|.param ramp = $ramp|" \
    -e "s|^\.param en = 1\$|.param en = $en|" \
    -e "s|\.\./\.\./\.\./cells/|$root/cells/|" \
    -e "s|^\.include negpump_phases|.include $here/negpump_phases|" \
    "$here/$deck" > "$folder/deck.sp"
cd "$folder"
ngspice -b deck.sp > log.txt 2>&1
grep -E '^[a-z_0-9]+ += ' log.txt || true
