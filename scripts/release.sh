#!/usr/bin/env bash
# The release library: the CI sample, then the other cells of the first release, drawn and
# distorted, into build-release/. Its last lines say what to copy to commit it.
set -euo pipefail
cd "$(dirname "$0")/.."
bin=.venv/bin
jobs=${JOBS:-$(nproc)}
out=${OUT:-build-release}

$bin/utmost-fin tables --corner TT --type nmos --l-span 0.8:1.4 --nfin 2,4 --jobs "$jobs" --out "$out"
$bin/utmost-fin tables --corner TT --type pmos --l-span 0.8:1.4 --nfin 2,4 --jobs "$jobs" --out "$out"
$bin/utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN7=bulge_end.json --jobs "$jobs" --out "$out"
$bin/utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort MN11=short_three_fin.json --jobs "$jobs" --out "$out"
$bin/utmost-fin cell DFFHQNx1_ASAP7_75t_R --distort all=neck:7 --jobs "$jobs" --out "$out"
for cell in DFFLQNx2 DHLx1 ICGx2 DFFASRHQNx1 SDFHx1; do
    $bin/utmost-fin cell ${cell}_ASAP7_75t_R --distort all=neck:7 --jobs "$jobs" --out "$out"
done

# the library of every record in the out folder; a cell that signoff finds to miss is left out
# here with --leave-out CELL and listed by name in signoff/pending
$bin/utmost-fin library --out "$out" --reports "$out/cells"
$bin/utmost-fin leakcheck --library "$out/lib/TT/utmost_fin_SEQ_RVT_TT.lib" --jobs "$jobs" --out "$out" \
    --reports "$out/cells"

# to commit: liberty/ and the cell reports that CI compares carried cells with
echo "cp $out/lib/TT/utmost_fin_SEQ_RVT_TT.lib liberty/"
echo "rm -rf reports/cells/TT && mkdir -p reports/cells/TT && cp -r $out/cells/TT/*.md $out/cells/TT/leakage reports/cells/TT/"
