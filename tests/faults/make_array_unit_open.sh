#!/usr/bin/env bash
# Writes tests/faults/array_unit_open.patch from the current layout/core.py: the planted fault "one band
# unit drawn without the Metal2 link between its source device and its switch". Run it after a change to
# layout/core.py moves the line that the patch touches; it fails if it finds no such line to change.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/layout" "$work/b/layout"
cp layout/core.py "$work/a/layout/core.py"
sed -E 's/^( +b2\.add\("n", u \+ 1\.58, "nmos", U_WW, LMIN, 1, None, w, "VP", )link=True\)$/\1link=(j != 1))/' \
  layout/core.py > "$work/b/layout/core.py"
changed=$(diff "$work/a/layout/core.py" "$work/b/layout/core.py" | grep -c '^>' || true)
[ "$changed" = 1 ] || { echo "expected to change one line of the array, changed $changed" >&2; exit 1; }
{
  echo "Deliberate test bug: a planted fault, never part of the product."
  echo "The band array's second unit (the first B3 unit after the left dummy) is drawn without the Metal2"
  echo "link from its source device's drain to its switch's source, so that unit is open and B3 adds three"
  echo "units instead of four. The drawn core then differs from spice/core.sp; the check lvs must fail."
  echo "Written by make_array_unit_open.sh."
  echo
  (cd "$work" && diff -u --label a/layout/core.py --label b/layout/core.py a/layout/core.py b/layout/core.py || true)
} > tests/faults/array_unit_open.patch
echo "wrote tests/faults/array_unit_open.patch"
