#!/usr/bin/env bash
# Run signoff on every configuration, then pytest, then print the pending list.
set -u
cd "$(dirname "$0")/.."
status=0

# draw the layouts that the analog configurations read
echo "== make gds"
make gds || status=1

for config in signoff/*.toml; do
    case "$config" in *.limits.toml) continue;; esac
    echo "== signoff run $config"
    start=$(date +%s)
    mkdir -p build
    signoff run "$config" 2>&1 | tee "build/signoff-run-$(basename "$config" .toml).log"
    code=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "build/signoff-run-$(basename "$config" .toml).log")
    echo "== $config: exit $code, $((($(date +%s) - start) / 60)) min, last line: $verdict"
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ "$code" -eq 0 ] || status=1 ;;
        *) status=1 ;;
    esac
done

echo "== pytest"
python3 -m pytest -q tests
code=$?
# exit 5 means that pytest collected nothing, which is a failure here too
[ "$code" -eq 0 ] || status=1

echo "== signoff/pending"
cat signoff/pending
exit $status
