#!/usr/bin/env bash
# Writes tests/faults/window_1023.patch from the current rtl/selftest.sv: the REF-domain counter starts
# the window at 1 instead of 0, as if the cycle that raises req were already counted, so the window is
# 1023 REF cycles instead of 1024. Fails unless it changes exactly one line.
set -euo pipefail
cd "$(dirname "$0")/../.."
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
mkdir -p "$work/a/rtl" "$work/b/rtl"
cp rtl/selftest.sv "$work/a/rtl/selftest.sv"
# The start of a test: "req <= 1'b1;" followed by "c   <= '0;".
awk 'prev ~ /req <= 1.b1;/ && $0 ~ /^ *c   <= .0;$/ {sub(/<= .0;/, "<= 10'"'"'d1;")} {print; prev = $0}' \
  rtl/selftest.sv > "$work/b/rtl/selftest.sv"
changed=$(diff "$work/a/rtl/selftest.sv" "$work/b/rtl/selftest.sv" | grep -c '^>' || true)
[ "$changed" = 1 ] || { echo "expected to change one line of rtl/selftest.sv, changed $changed" >&2; exit 1; }
{
  echo "Deliberate test bug: a planted fault, never part of the product."
  echo "The REF-domain counter starts the window at 1 instead of 0, as if the cycle that raises req"
  echo "were already counted: the window is 1023 REF cycles, and the count is f/8 x 10.23 us. The rtl"
  echo "bench's count check (within 1 of f/8 x 10.24 us) must fail where one REF cycle is worth more"
  echo "than two counts, DIV8 over 200 MHz; the row logic_bench must fail."
  echo "Written by make_window_1023.sh."
  echo
  (cd "$work" && diff -u --label a/rtl/selftest.sv --label b/rtl/selftest.sv a/rtl/selftest.sv b/rtl/selftest.sv || true)
} > tests/faults/window_1023.patch
echo "wrote tests/faults/window_1023.patch"
