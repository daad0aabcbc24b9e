#!/bin/bash
# studies/slicer_sizing/attempt.sh NAME BENCH CORNER [CORNER ...]
# applies studies/slicer_sizing/attempts/NAME.patch to a copy of the schematics and runs one bench of
# studies/slicer_sizing/sizing.toml (slicer, offset or screen) at each corner on it; base runs them as they are
set -euo pipefail
name=$1; bench=$2; shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=build/slicer_sizing/$name
patch_file=studies/slicer_sizing/attempts/$name.patch

rm -rf "$work/tree" "$work/netlist"
mkdir -p "$work/tree"
cp -r xschem "$work/tree/"
if [ "$name" != base ]; then
  patch -p1 -d "$work/tree" < "$patch_file"
fi
python3 scripts/netlist.py "$work"/tree/xschem/agarin_{term,ctle,bias,slicer}.sch --out "$work/netlist" --cwire 0.15f

failed=0
for corner in "$@"; do
  out=$work/$bench/$corner
  mkdir -p "$work/$bench"
  status=0
  signoff sim studies/slicer_sizing/sizing.toml "$bench" --corner "$corner" -D "netlist=$work/netlist" --out "$out" \
    > "$out.log" 2>&1 || status=$?
  [ "$status" = 0 ] || failed=1
  echo "$name $bench $corner exit $status: $(grep -h -o -E '[a-z_0-9]+=[-0-9.e+]+' "$out.log" | tr '\n' ' ')"
done
exit $failed
