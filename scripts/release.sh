#!/usr/bin/env bash
# One release library, by corner and flavour, into its own folder: device tables, the six cells
# drawn and distorted, the library, the second leakage simulation and signoff with the library's
# own configuration. A library whose committed summary records a passing signoff of the current
# sources is not built again (FORCE=1 builds it anyway). On a pass the library and its cell
# reports are copied to liberty/ and reports/cells/, unless COMMIT=0.
set -euo pipefail
cd "$(dirname "$0")/.."
corner=${1:-TT}
flavour=${2:-rvt}
bin=.venv/bin
jobs=${JOBS:-$(nproc)}
out=${OUT:-build-release/${corner}_${flavour}}
config=signoff/release_${corner,,}_${flavour}.toml
summary=reports/releases/${corner}_${flavour}.md
[ "${COMMIT:-1}" = 0 ] && summary=$out/summary.md

if [ ! -f "$config" ]; then
    echo "release.sh: no signoff configuration $config for $corner $flavour" >&2
    exit 1
fi
suffix=$($bin/python -c "from utmost_fin import kit; kit.corner('$corner', '$flavour'); print(kit.FLAVOURS['$flavour'])")
stamp=$($bin/python -m utmost_fin.release stamp "$corner" "$flavour" "$config")
if [ "${FORCE:-0}" != 1 ] && $bin/python -m utmost_fin.release current "$summary" "$stamp"; then
    echo "release.sh: $summary records a passing signoff of sources $stamp; nothing to build"
    exit 0
fi

common=(--corner "$corner" --flavour "$flavour" --jobs "$jobs" --out "$out")
for type in nmos pmos; do
    $bin/utmost-fin tables --type $type --l-span 0.8:1.4 --nfin 2,4 "${common[@]}"
done
# the single-device contours of tests/cases are drawn in rvt; every flavour gets the whole-cell set
if [ "$flavour" = rvt ]; then
    $bin/utmost-fin cell DFFHQNx1_ASAP7_75t_$suffix --distort MN7=bulge_end.json "${common[@]}"
    $bin/utmost-fin cell DFFHQNx1_ASAP7_75t_$suffix --distort MN11=short_three_fin.json "${common[@]}"
fi
$bin/utmost-fin cell DFFHQNx1_ASAP7_75t_$suffix --distort all=neck:7 "${common[@]}"
for cell in DFFLQNx2 DHLx1 ICGx2 DFFASRHQNx1 SDFHx1; do
    $bin/utmost-fin cell ${cell}_ASAP7_75t_$suffix --distort all=neck:7 "${common[@]}"
done

# the library of every record in the out folder; a cell that signoff finds to miss is left out
# here with --leave-out CELL and listed by name in signoff/pending
lib=$out/lib/$corner/$($bin/python -c "from utmost_fin.cell.liberty import library_name; print(library_name('$corner', '$flavour'))").lib
$bin/utmost-fin library --corner "$corner" --flavour "$flavour" --out "$out" --reports "$out/cells"
$bin/utmost-fin leakcheck --library "$lib" "${common[@]}" --reports "$out/cells"

started=$SECONDS
signoff run "$config" -D out="$out" | tee "$out/signoff.log" || true
echo "release.sh: signoff took $((SECONDS - started)) s"
$bin/python -m utmost_fin.release summary "$corner" "$flavour" "$out" "$stamp" "$out/signoff.log" "$config" "$summary"
if ! tail -n 1 "$out/signoff.log" | grep -q "^SIGNOFF PASS"; then
    echo "release.sh: signoff did not pass; $lib is not copied" >&2
    exit 1
fi
if [ "${COMMIT:-1}" != 0 ]; then
    cp "$lib" liberty/
    mkdir -p "reports/cells/$corner/leakage"
    rm -f "reports/cells/$corner/"*_ASAP7_75t_${suffix}{,__*}.md "reports/cells/$corner/leakage/"*_ASAP7_75t_${suffix}{,__*}.json
    cp "$out/cells/$corner/"*.md "reports/cells/$corner/"
    cp "$out/cells/$corner/leakage/"*.json "reports/cells/$corner/leakage/"
    # CI holds the leakage_groups rows of a library it does not build to this set
    [ "$flavour" = rvt ] || $bin/python -m utmost_fin.release left-out "$out/lib/$corner/leakage_groups.json" \
        "reports/releases/${corner}_${flavour}_leakage_groups.json"
    echo "release.sh: copied $lib to liberty/ and its cell reports to reports/cells/$corner/"
fi
