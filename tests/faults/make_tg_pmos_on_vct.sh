#!/usr/bin/env bash
# Writes tests/faults/tg_pmos_gate_on_vct.patch from the current spice/core.sp and layout/core.py: the
# transmission gates' PMOS gates on VCT instead of VCTB, in the schematic and in the drawn core alike (the
# extraction then matches and the benches simulate the slip). Fails if it finds no gate to rewire.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/spice" "$work/b/spice" "$work/a/layout" "$work/b/layout"
cp spice/core.sp "$work/a/spice/core.sp"
cp layout/core.py "$work/a/layout/core.py"
sed -E 's/^(XMt[0-9]p +A[0-9] +)VCTB( +T[0-9] )/\1VCT \2/' spice/core.sp > "$work/b/spice/core.sp"
sed 's/(tg_p, "VCTB")/(tg_p, "VCT")/' layout/core.py > "$work/b/layout/core.py"
changed=$(diff "$work/a/spice/core.sp" "$work/b/spice/core.sp" | grep -c '^>' || true)
[ "$changed" = 3 ] || { echo "expected to rewire three TG PMOS gates in core.sp, rewired $changed" >&2; exit 1; }
drawn=$(diff "$work/a/layout/core.py" "$work/b/layout/core.py" | grep -c '^>' || true)
[ "$drawn" = 1 ] || { echo "expected one line of layout/core.py to wire the TG PMOS gates, found $drawn" >&2; exit 1; }
{
  echo "Deliberate test bug: a planted fault, never part of the product."
  echo "The three transmission gates' PMOS gates are wired to VCT instead of VCTB, a slip made once in"
  echo "the stage and copied to all three, in the schematic and the layout alike. With both gates of each"
  echo "TG on VCT the ring's tuning is lost; the row tuning_ratio must fail."
  echo "Written by make_tg_pmos_on_vct.sh."
  echo
  (cd "$work" && diff -u --label a/spice/core.sp --label b/spice/core.sp a/spice/core.sp b/spice/core.sp || true)
  (cd "$work" && diff -u --label a/layout/core.py --label b/layout/core.py a/layout/core.py b/layout/core.py || true)
} > tests/faults/tg_pmos_gate_on_vct.patch
echo "wrote tests/faults/tg_pmos_gate_on_vct.patch"
