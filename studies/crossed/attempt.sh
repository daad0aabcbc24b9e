#!/bin/bash
# studies/crossed/attempt.sh NAME BENCH CORNER [CORNER ...]
# applies studies/crossed/attempts/NAME.patch to a copy of the tree and runs one study bench at each corner on it
set -euo pipefail
name=$1; bench=$2; shift 2
root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=build/crossed_attempts/$name

# the patches apply to the schematics of commit de14bed, from before cm_stack was adopted; base is that
# commit as it stands and product is the working tree's schematics
base_commit=de14bed
patch_file=studies/crossed/attempts/$name.patch
stamp=$work/netlist/done
case $name in
  product) inputs="xschem scripts/netlist.py" ;;
  base) inputs="scripts/netlist.py" ;;
  *) inputs="scripts/netlist.py $patch_file" ;;
esac
if [ ! -f "$stamp" ] || [ -n "$(find $inputs -newer "$stamp" 2>/dev/null | head -1)" ]; then
  rm -rf "$work/tree" "$work/netlist"
  mkdir -p "$work/tree"
  cp -r scripts "$work/tree/"
  if [ "$name" = product ]; then
    cp -r xschem "$work/tree/"
  else
    git archive "$base_commit" xschem | tar -x -C "$work/tree"
  fi
  case $name in
    product|base) ;;
    *) patch -p1 -d "$work/tree" < "$patch_file" ;;
  esac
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
