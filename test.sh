#!/bin/sh
# Nutrad -- the test command (README): the measurement scripts' tests, then signoff run, whole,
# on every configuration in signoff/, then the pending list. Only SIGNOFF PASS signs off;
# SIGNOFF OPEN (exit 0) means every failure is on signoff/pending.
set -eu
cd "$(dirname "$0")"
python3 -m pytest -q tests
status=0
for c in signoff/*.toml; do
  case "$c" in *.limits.toml) continue ;; esac
  signoff run "$c" || status=1
done
echo "---- signoff/pending ----"
cat signoff/pending
exit $status
