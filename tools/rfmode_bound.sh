#!/bin/bash
# ----------------------------------------------------------------------------
# rfmode_bound.sh   Tune bench with the MOSCAPs in the kit's RF mode
# ----------------------------------------------------------------------------
# Reruns the tune bench on the cells of a recorded sign-off run, with rfmode=1
# appended to every MOS line of the extracted resonator_core. signoff has no
# switch for an instance parameter of an extracted netlist, so the bench is
# started here with the variables that signoff would set, read from each
# corner's recorded header.
set -euo pipefail

run=${1:?usage: rfmode_bound.sh SIGNOFF_RUN_FOLDER OUT_FOLDER}
out=${2:?usage: rfmode_bound.sh SIGNOFF_RUN_FOLDER OUT_FOLDER}
root=$(cd "$(dirname "$0")/.." && pwd)

export PDK=ihp-sg13g2
status=0
corners=0
for source in "$run"/spec/tune/*/; do
    corner=$(basename "$source")
    case $corner in *_sample_*) continue ;; esac
    corners=$((corners + 1))
    folder=$(realpath -m "$out/$corner")
    mkdir -p "$folder"
    cp "$source/header.spice" "$folder/"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/"

    # corner supply and temperature
    vdd=$(sed -n 's/^\.param vdd=\([0-9.]*\)$/\1/p' "$folder/header.spice")
    temp=$(sed -n 's/^\.temp \(-\?[0-9.]*\)$/\1/p' "$folder/header.spice")
    [ -n "$vdd" ] && [ -n "$temp" ] || { echo "no vdd or temperature in $source/header.spice" >&2; exit 1; }

    # resonator_core MOSCAP fingers in RF mode
    awk '/^\.subckt resonator_core/ {inside = 1} /^\.ends/ {inside = 0}
         inside && / sg13_lv_nmos / {print $0 " rfmode=1"; next} {print}' \
        "$source/cells.spice" > "$folder/cells.spice"
    grep -q 'rfmode=1' "$folder/cells.spice" || { echo "no MOSCAP found in $source/cells.spice" >&2; exit 1; }

    if (cd "$root" && SIGNOFF_CORNER=$corner SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp SIGNOFF_SEED=1 \
            SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
            SIGNOFF_DIR=$folder .venv/bin/python benches/tune.py > "$folder/command.log" 2>&1); then
        echo "$corner: $(grep -E '^(coverage_mhz|gain_db|rej_low_db|rej_high_db|span_low_ghz|span_high_ghz)' \
            "$folder/command.log" | tr '\n' ' ')"
    else
        echo "$corner: tune bench failed, see $folder/command.log"
        status=1
    fi
done
[ "$corners" -gt 0 ] || { echo "no tune run in $run/spec/tune" >&2; exit 1; }
exit $status
