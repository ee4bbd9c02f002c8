#!/usr/bin/env bash
# One release library, by corner and flavour, into its own folder: device tables, the six cells
# drawn and distorted, the library and the second leakage simulation. The folder records the
# source stamp and the command of the build (build.json). Signoff judges every library of a
# flavour in one run of the flavour's configuration, so it runs once every corner's folder holds
# a library built from today's sources, and writes the summary of each from its folder's record.
# A library whose committed summary records a passing signoff of the current sources is not built
# again (FORCE=1 builds it anyway), nor is one whose folder was built from today's sources. A
# folder built from other sources is emptied and built again; another corner's is refused. On a
# pass the libraries and their cell reports are copied to liberty/ and reports/cells/, unless
# COMMIT=0. DRY_RUN=1 stops after the configuration check.
set -euo pipefail
cd "$(dirname "$0")/.."
bin=.venv/bin
jobs=${JOBS:-$(nproc)}

# corner and flavour as the kit spells them, checked before anything is built
names=$($bin/python -m utmost_fin.release names "${1-TT}" "${2-rvt}") || exit 1
read -r corner flavour <<< "$names"
out=${OUT:-build-release/${corner}_${flavour}}
config=signoff/release_${flavour}.toml
summary=reports/releases/${corner}_${flavour}.md
[ "${COMMIT:-1}" = 0 ] && summary=$out/summary.md

# configuration check
if [ ! -f "$config" ]; then
    echo "release.sh: no signoff configuration for $corner $flavour ($config)" >&2
    exit 1
fi
listed=$($bin/python -m utmost_fin.release corners "$config") || exit 1
read -r -a corners <<< "$listed"
if [[ " ${corners[*]} " != *" $corner "* ]]; then
    echo "release.sh: $config has no corner $corner (it has ${corners[*]})" >&2
    exit 1
fi
if [ "${DRY_RUN:-0}" = 1 ]; then
    echo "release.sh: dry run of $corner $flavour: $config judges ${corners[*]}, folder $out, summary $summary"
    exit 0
fi
suffix=$($bin/python -c "from utmost_fin import kit; print(kit.FLAVOURS['$flavour'])")
stamp=$($bin/python -m utmost_fin.release stamp "$corner" "$flavour" "$config")
if [ "${FORCE:-0}" != 1 ]; then
    state=$($bin/python -m utmost_fin.release current "$summary" "$stamp") || exit 1
    if [ "$state" = current ]; then
        echo "release.sh: $summary records a passing signoff of sources $stamp; nothing to build"
        exit 0
    fi
fi

name=$($bin/python -c "from utmost_fin.cell.liberty import library_name; print(library_name('$corner', '$flavour'))")
lib=$out/lib/$corner/$flavour/$name.lib
state=$($bin/python -m utmost_fin.release state "$corner" "$flavour" "$out" "$config") || exit 1
if [ "$state" = built ] && [ "${FORCE:-0}" != 1 ]; then
    echo "release.sh: $lib was built from today's sources $stamp; it is not built again"
else
    [[ "$state" == stale* ]] && echo "release.sh: ${state#stale }; it is built again from nothing"
    $bin/python -m utmost_fin.release begin "$corner" "$flavour" "$out" "$config" \
        "scripts/release.sh $corner $flavour" --empty-stale || exit 1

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
    $bin/utmost-fin library --corner "$corner" --flavour "$flavour" --out "$out" --reports "$out/cells"
    $bin/utmost-fin leakcheck --library "$lib" "${common[@]}" --reports "$out/cells"
    $bin/python -m utmost_fin.release built "$corner" "$flavour" "$out" "$config" || exit 1
fi

# the folders of the configuration's corners: this one's, and the others' as their own runs left
# them; each must hold a library built from today's sources
folders=()
defines=()
waiting=()
for other in "${corners[@]}"; do
    folder=build-release/${other}_${flavour}
    [ "$other" = "$corner" ] && folder=$out
    other_state=$($bin/python -m utmost_fin.release state "$other" "$flavour" "$folder" "$config") || exit 1
    case "$other_state" in
        built) ;;
        stale*)
            echo "release.sh: ${other_state#stale }; build it again with scripts/release.sh $other $flavour" >&2
            exit 1 ;;
        *) waiting+=("$other") ;;
    esac
    folders+=("$folder")
    defines+=(-D "out_${other,,}=$folder")
done
if [ ${#waiting[@]} -gt 0 ]; then
    echo "release.sh: $lib is built; signoff of $config waits for the libraries of ${waiting[*]}" \
         "(scripts/release.sh CORNER $flavour)"
    exit 0
fi
# signoff reads each sliced netlist from the first corner's folder
for folder in "${folders[@]:1}"; do
    for sliced in "${folders[0]}"/netlists/*/"$flavour"/*.sliced.sp; do
        other=$(ls "$folder"/netlists/*/"$flavour"/"$(basename "$sliced")" 2>/dev/null | head -n 1)
        if [ -z "$other" ] || ! cmp -s "$sliced" "$other"; then
            echo "release.sh: $(basename "$sliced") differs between ${folders[0]} and $folder" >&2
            exit 1
        fi
    done
done

started=$SECONDS
signoff run "$config" "${defines[@]}" | tee "$out/signoff.log" || true
echo "release.sh: signoff took $((SECONDS - started)) s"
passed=0
tail -n 1 "$out/signoff.log" | grep -q "^SIGNOFF PASS" && passed=1
for index in "${!corners[@]}"; do
    other=${corners[$index]}
    folder=${folders[$index]}
    target=reports/releases/${other}_${flavour}.md
    [ "${COMMIT:-1}" = 0 ] && target=$folder/summary.md
    [ "$folder" = "$out" ] || cp "$out/signoff.log" "$folder/signoff.log"
    $bin/python -m utmost_fin.release summary "$other" "$flavour" "$folder" "$out/signoff.log" "$config" \
        "$target" --signed-by "scripts/release.sh $corner $flavour" || exit 1
done
if [ $passed = 0 ]; then
    echo "release.sh: signoff did not pass; no library of $config is copied" >&2
    exit 1
fi
if [ "${COMMIT:-1}" != 0 ]; then
    for index in "${!corners[@]}"; do
        other=${corners[$index]}
        folder=${folders[$index]}
        other_name=$($bin/python -c "from utmost_fin.cell.liberty import library_name; print(library_name('$other', '$flavour'))")
        cp "$folder/lib/$other/$flavour/$other_name.lib" liberty/
        mkdir -p "reports/cells/$other/leakage"
        rm -f "reports/cells/$other/"*_ASAP7_75t_${suffix}{,__*}.md "reports/cells/$other/leakage/"*_ASAP7_75t_${suffix}{,__*}.json
        cp "$folder/cells/$other/$flavour/"*.md "reports/cells/$other/"
        cp "$folder/cells/$other/$flavour/leakage/"*.json "reports/cells/$other/leakage/"
        # CI holds the leakage_groups rows of a library it does not build to this set
        [ "$flavour-$other" = rvt-TT ] || $bin/python -m utmost_fin.release left-out \
            "$folder/lib/$other/$flavour/leakage_groups.json" "reports/releases/${other}_${flavour}_leakage_groups.json"
        echo "release.sh: copied $other_name.lib to liberty/ and its cell reports to reports/cells/$other/"
    done
fi
