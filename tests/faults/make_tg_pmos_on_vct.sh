#!/usr/bin/env bash
# Writes tests/faults/tg_pmos_gate_on_vct.patch from the current spice/core.sp: the planted fault
# "the transmission gates' PMOS gates wired to VCT instead of VCTB". Run it after a change to core.sp
# moves the lines that the patch touches; it fails if it finds no TG PMOS on VCTB to rewire.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/spice" "$work/b/spice"
cp spice/core.sp "$work/a/spice/core.sp"
sed -E 's/^(XMt[0-9]p +A[0-9] +)VCTB( +T[0-9] )/\1VCT \2/' spice/core.sp > "$work/b/spice/core.sp"
changed=$(diff "$work/a/spice/core.sp" "$work/b/spice/core.sp" | grep -c '^>' || true)
[ "$changed" = 3 ] || { echo "expected to rewire three TG PMOS gates, rewired $changed" >&2; exit 1; }
{
  echo "Deliberate test bug: a planted fault, never part of the product."
  echo "The three transmission gates' PMOS gates are wired to VCT instead of VCTB, a slip made once in"
  echo "the stage and copied to all three. At VCT = 0.3 V the PMOS devices then conduct fully, so fmin"
  echo "rises toward fmax; the row tuning_ratio must fail. Written by make_tg_pmos_on_vct.sh."
  echo
  (cd "$work" && diff -u --label a/spice/core.sp --label b/spice/core.sp a/spice/core.sp b/spice/core.sp || true)
} > tests/faults/tg_pmos_gate_on_vct.patch
echo "wrote tests/faults/tg_pmos_gate_on_vct.patch"
