#!/usr/bin/env bash
# The fixed CI sample: device tables, DFFHQNx1 drawn with three distorted variants and DFFLQNx2
# drawn, built whole, and DFFHQNx1 with every device long and tapered in its own folder. The
# other cells of the release library are carried over from its committed file; their sliced
# netlists are written for signoff, their sample points are measured again, and each carried
# variant gets the cell gate at those points. The EGL variants are left unmeasured: nothing in
# CI reads them, and the release run measures them for the committed cell reports. The other
# eight libraries of the nine (three corners, three flavours) are sampled at fixed points against
# their committed files.
set -euo pipefail
cd "$(dirname "$0")/.."
bin=.venv/bin
jobs=${JOBS:-$(nproc)}
release=liberty/utmost_fin_SEQ_RVT_TT.lib

$bin/utmost-fin tables --corner TT --type nmos --l-span 0.8:1.4 --nfin 2,4 --jobs "$jobs"
$bin/utmost-fin tables --corner TT --type pmos --l-span 0.8:1.4 --nfin 2,4 --jobs "$jobs"
$bin/utmost-fin equiv tests/cases/neck_right.json --jobs "$jobs"
$bin/utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --jobs "$jobs" --carry $release --no-egl
$bin/utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --jobs "$jobs" --carry $release --no-egl
$bin/utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --jobs "$jobs" --carry $release --no-egl

# The long tapered case moves the arcs past the gate's tolerance. It is built in its own
# folder, so it stays out of build/lib/TT/rvt, which signoff compares with the release library.
# The folder starts with copies of the TT tables and of the cache, which holds the drawn cell.
long_taper=build/long_taper
rm -rf $long_taper
mkdir -p $long_taper/tables/TT $long_taper/cells/TT/rvt
cp -r build/tables/TT/rvt $long_taper/tables/TT/
cp -r build/cells/TT/rvt/cache $long_taper/cells/TT/rvt/
distortions=$($bin/python -m utmost_fin.device.taper tests/cases/long_taper --distortions)
$bin/utmost-fin cell DFFHQNx1_ASAP7_75t_R $distortions --name long_taper --out $long_taper --jobs "$jobs" --no-egl

$bin/utmost-fin cell DFFLQNx2_ASAP7_75t_R --jobs "$jobs" --carry $release

# carried cells: sample points of every one; a variant's spot writes its netlists, the
# sliced one among them for signoff
for cell in DHLx1 ICGx2 DFFASRHQNx1 SDFHx1; do
    $bin/utmost-fin spot ${cell}_ASAP7_75t_R --against $release --jobs "$jobs"
done
for cell in DFFLQNx2 DHLx1 ICGx2 DFFASRHQNx1 SDFHx1; do
    $bin/utmost-fin spot ${cell}_ASAP7_75t_R --distort all=neck:7 --against $release --jobs "$jobs"
done

# every other committed library (RVT at FF and SS, LVT and SLVT at TT, FF and SS): the flavour's
# tables at the corner, DFFHQNx1 drawn and with all=neck:7 at sample points against the committed
# library, and the sample library of those two cells that signoff/sample_<flavour>.toml reads
for flavour in rvt lvt slvt; do
    suffix=$($bin/python -c "from utmost_fin import kit; print(kit.FLAVOURS['$flavour'])")
    for corner in TT FF SS; do
        [ "$flavour-$corner" = rvt-TT ] && continue
        library=liberty/$($bin/python -c "from utmost_fin.cell.liberty import library_name; print(library_name('$corner', '$flavour'))").lib
        for type in nmos pmos; do
            $bin/utmost-fin tables --corner $corner --flavour $flavour --type $type --l-span 0.8:1.4 --nfin 2,4 \
                --jobs "$jobs"
        done
        $bin/utmost-fin spot DFFHQNx1_ASAP7_75t_$suffix --corner $corner --flavour $flavour --against "$library" \
            --jobs "$jobs"
        $bin/utmost-fin spot DFFHQNx1_ASAP7_75t_$suffix --corner $corner --flavour $flavour --distort all=neck:7 \
            --against "$library" --jobs "$jobs"
        $bin/python -m utmost_fin.release sample "$library" "build/sample/$corner/$flavour/$(basename "$library")" \
            DFFHQNx1_ASAP7_75t_$suffix DFFHQNx1_ASAP7_75t_${suffix}__all_neck7
    done
done

# second leakage simulation: every cell of the built library and each variant's sliced netlist
$bin/utmost-fin leakcheck --library build/lib/TT/rvt/utmost_fin_SEQ_RVT_TT.lib --jobs "$jobs"

# short reports (copied to reports/ when they are committed)
$bin/python -m utmost_fin.report.egl build
for flavour in lvt slvt; do
    $bin/python -m utmost_fin.report.egl build --flavour $flavour
    $bin/python -m utmost_fin.report.beta build --flavour $flavour
done
$bin/python -m utmost_fin.report.summary build
$bin/python -m utmost_fin.report.kit_offset build
