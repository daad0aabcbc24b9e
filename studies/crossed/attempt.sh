#!/bin/bash
# studies/crossed/attempt.sh NAME BENCH CORNER [CORNER ...]
# applies studies/crossed/attempts/NAME.patch to a copy of the tree and runs one study bench at each corner on it
set -euo pipefail
name=$1; bench=$2; shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=build/crossed_attempts/$name

# patched copy, netlisted again whenever the patch or a schematic is newer than the last netlist
patch_file=studies/crossed/attempts/$name.patch
stamp=$work/netlist/done
if [ ! -f "$stamp" ] || [ -n "$(find xschem scripts/netlist.py $([ "$name" = base ] || echo "$patch_file") -newer "$stamp" 2>/dev/null | head -1)" ]; then
  rm -rf "$work/tree" "$work/netlist"
  mkdir -p "$work/tree"
  cp -r xschem scripts "$work/tree/"
  if [ "$name" != base ]; then
    patch -p1 -d "$work/tree" < "$patch_file"
  fi
  python3 "$work/tree/scripts/netlist.py" "$work"/tree/xschem/agarin_*.sch --out "$work/netlist" --cwire 0.15f
  touch "$stamp"
fi

# one signoff run a corner; the figures land in the corner's folder
failed=0
for corner in "$@"; do
  out=$work/$bench/$corner
  mkdir -p "$work/$bench"
  status=0
  signoff sim studies/crossed.toml "$bench" --corner "$corner" -D "netlist=$work/netlist" --out "$out" > "$out.log" 2>&1 || status=$?
  [ "$status" = 0 ] || failed=1
  echo "$name $bench $corner exit $status: $(grep -h -o -E '[a-z_0-9]+=[-0-9.e+]+' "$out.log" | tr '\n' ' ')"
done
exit $failed
