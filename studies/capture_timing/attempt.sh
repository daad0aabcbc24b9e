#!/bin/bash
# studies/capture_timing/attempt.sh NAME CORNER [CORNER ...]
# applies studies/capture_timing/attempts/NAME.patch to a copy of the schematics and runs the sign-off's
# lane bench at each corner on it; base runs the schematics as they are
set -euo pipefail
name=$1; shift
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=build/capture_timing/$name

rm -rf "$work/tree" "$work/netlist"
mkdir -p "$work/tree"
cp -r xschem "$work/tree/"
if [ "$name" != base ]; then
  patch -p1 -d "$work/tree" < "studies/capture_timing/attempts/$name.patch"
fi
for cell in term ctle slicer pi div ediv demux bias ckbuf lane; do
  python3 scripts/netlist.py "$work/tree/xschem/agarin_$cell.sch" --out "$work/netlist" --cwire 0.15f
done

failed=0
for corner in "$@"; do
  out=$work/lane/$corner
  mkdir -p "$work/lane"
  status=0
  signoff sim signoff/agarin.toml lane --corner "$corner" -D "netlist=$work/netlist" --out "$out" > "$out.log" 2>&1 || status=$?
  echo "$name lane $corner exit $status: $(grep -h -o -E '(capture|slicer|divider)_[a-z_0-9]+ = [-0-9.e+]+' "$out/spec/lane/$corner/command.log" | tr '\n' ' ')"
  [ "$status" = 0 ] || failed=1
done
exit $failed
