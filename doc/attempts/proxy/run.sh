#!/bin/bash
# ==============================================================================
# run.sh    Runs a start-up proxy deck at one corner
# ==============================================================================
# Usage, from the project's root: doc/attempts/proxy/run.sh DECK CORNER
# DECK is cold or chain; CORNER is tt, slow or fast. The corner's model
# header is taken from a run of the iq bench, which signoff writes for that
# corner; the deck then runs in build/proxy/DECK_CORNER with the cells as
# they stand in cells/.
set -euo pipefail
deck=$1; corner=$2
root=$(pwd)
hdr=build/signoff/proxy_header_$corner
# The header is all the proxy takes from that run, whose own figures are
# not read here (iq is a row at tt only).
if [ ! -f $hdr/spec/iq/$corner/run.sp ]; then
  signoff sim signoff/leprect.toml iq --corner "$corner" --samples 0 --out $hdr > /dev/null || true
fi
[ -f $hdr/spec/iq/$corner/run.sp ] || { echo "no model header for corner $corner" >&2; exit 1; }
run=build/proxy/${deck}_$corner
mkdir -p $run
echo "set ngbehavior=hsa" > $run/.spiceinit
{ sed -n '1,/^\.include cells.spice/p' $hdr/spec/iq/$corner/run.sp | grep -v '^\.include cells.spice'
  echo ".include $root/doc/attempts/proxy/$deck.spice"; } > $run/run.sp
cd $run && ngspice -b run.sp > run.log 2>&1
grep -E '^[a-z_0-9]+ += ' run.log
