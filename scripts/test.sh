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
stage signoff_samples signoff run signoff/sample_rvt.toml || status=1

echo "=== signoff/pending"
cat signoff/pending
stage pending $bin/python scripts/check_pending.py signoff/pending \
    --left-out build/lib/TT/leakage_groups.json --left-out reports/releases/TT_lvt_leakage_groups.json \
    --left-out reports/releases/TT_slvt_leakage_groups.json --left-out reports/releases/FF_rvt_leakage_groups.json \
    --left-out reports/releases/SS_rvt_leakage_groups.json || status=1

echo "=== test.sh: exit $status"
exit $status
