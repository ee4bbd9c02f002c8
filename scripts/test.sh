#!/usr/bin/env bash
# Every test and check: sample, pytest, signoff, and the pending list.
set -uo pipefail
cd "$(dirname "$0")/.."
bin=.venv/bin
status=0

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== stage $name"
    "$@"
    local code=$?
    echo "=== stage $name: exit $code, $((SECONDS - start)) s"
    return $code
}

stage sample bash scripts/sample.sh || status=1
stage pytest $bin/python -m pytest -q -p no:cacheprovider tests || status=1
stage signoff signoff run signoff/utmost-fin.toml || status=1
# the samples of the eight libraries that CI does not build, one configuration per flavour (DR18, DR21)
for flavour in rvt lvt slvt; do
    stage signoff_samples_$flavour signoff run signoff/sample_$flavour.toml || status=1
done

echo "=== signoff/pending"
cat signoff/pending
# the leakage_groups rows of each library against the set its build left out: TT RVT's from this
# build, the others' from their release runs
left_out=(--left-out build/lib/TT/rvt/leakage_groups.json)
for library in FF_rvt SS_rvt TT_lvt FF_lvt SS_lvt TT_slvt FF_slvt SS_slvt; do
    left_out+=(--left-out "reports/releases/${library}_leakage_groups.json")
done
stage pending $bin/python scripts/check_pending.py signoff/pending "${left_out[@]}" || status=1

echo "=== test.sh: exit $status"
exit $status
