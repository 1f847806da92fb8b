#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# duty_skew.sh    loop run with the P1 duty skewed by about 7 points
# ------------------------------------------------------------------------------
# Runs the noc bench and the wake bench at tt on a copy of the committed tree
# with tools/duty_skew.patch applied. Compare f_khz with the wake run of the
# unpatched tree.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)

git -C "$root" archive HEAD | tar -x -C "$work"
cd "$work"
patch -p1 < "$root/tools/duty_skew.patch"
make netlists layout seq
signoff sim signoff/illwake.toml nocbench --corner tt --samples 0
signoff sim signoff/illwake.toml wake --corner tt --samples 0
