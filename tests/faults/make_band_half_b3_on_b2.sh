#!/usr/bin/env bash
# Writes tests/faults/band_half_b3_on_b2.patch from the current spice/core.sp and layout/core.py: the
# planted fault "the mirror half of the B3 group wired to B2's switch line", made in the schematic and in
# the drawn core alike (so LVS passes and the benches simulate the slip). Fails if it finds no such lines.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/spice" "$work/b/spice" "$work/a/layout" "$work/b/layout"
cp spice/core.sp "$work/a/spice/core.sp"
cp layout/core.py "$work/a/layout/core.py"
sed -E 's/^(XU3[efgh] +VP +VBN +)S3( +VSS +core_unit)$/\1S2\2/' spice/core.sp > "$work/b/spice/core.sp"
sed -E 's/^( +order = \["d", "S3", "R", "S2", "S1", "R", "S3", "S3", "R", "S2", "S3", "R", "ENI", "S0", "R", )"S3"(, "S2", "R", )"S3", "S3"(, "R", "S1", "S2", "R", )"S3"(, "d"\])$/\1"S2"\2"S2", "S2"\3"S2"\4/' \
  layout/core.py > "$work/b/layout/core.py"
changed=$(diff "$work/a/spice/core.sp" "$work/b/spice/core.sp" | grep -c '^>' || true)
[ "$changed" = 4 ] || { echo "expected to rewire four B3 units in core.sp, rewired $changed" >&2; exit 1; }
drawn=$(diff "$work/a/layout/core.py" "$work/b/layout/core.py" | grep -c '^>' || true)
[ "$drawn" = 1 ] || { echo "expected one line of layout/core.py to order the array's gates, changed $drawn" >&2; exit 1; }
{
  echo "Deliberate test bug: a planted fault, never part of the product."
  echo "The mirror half of the band array's B3 group (its four units right of the centre) is wired to B2's"
  echo "switch line S2 instead of S3, a slip in writing the common-centroid row's second half, made in the"
  echo "schematic and the layout alike. Band 0111 then switches on 12 units instead of 8 and band 1111"
  echo "stays at 16, so f(1111) / f(0111) falls; the row band_step_high must fail, and the model's band law"
  echo "moves with it."
  echo "Written by make_band_half_b3_on_b2.sh."
  echo
  (cd "$work" && diff -u --label a/spice/core.sp --label b/spice/core.sp a/spice/core.sp b/spice/core.sp || true)
  (cd "$work" && diff -u --label a/layout/core.py --label b/layout/core.py a/layout/core.py b/layout/core.py || true)
} > tests/faults/band_half_b3_on_b2.patch
echo "wrote tests/faults/band_half_b3_on_b2.patch"
