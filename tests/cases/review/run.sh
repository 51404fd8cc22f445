#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh
# Run the wt_tgmux2_1 review decks at tt
# ---------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "$0")/../../.." && pwd)
export PROJECT_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK=ihp-sg13g2
export OMP_NUM_THREADS=1

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

figures_driver_load=()
for case in rise_100f fall_100f rise_10f fall_10f; do
    for figure in ramp pin sum path excess; do
        figures_driver_load+=("${figure}_${case}_ps")
    done
done

figures_select_skew=(
    cross_late_ps cross_aligned_ps cross_early_ps
    late_minus_aligned_ps early_minus_aligned_ps
    level_late_v level_early_v
)

# ---------------------------------------------------------------------------
# Extracted netlists
# ---------------------------------------------------------------------------

# Extraction is left to the user, as signoff runs one at a time on this tree
for cell in wt_tgmux2_1 sg13g2_inv_1; do
    if [[ ! -f $root/build/extracted/$cell.spice ]]; then
        echo "run.sh: build/extracted/$cell.spice missing, run" \
             "signoff extract signoff/whittle.toml $cell" >&2
        exit 1
    fi
done

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

missing=0
for deck in driver_load select_skew; do
    run=$root/build/review/$deck
    rm -rf "$run"
    mkdir -p "$run"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"

    if ! (cd "$run" && ngspice -b "$root/tests/cases/review/$deck.sp" > ngspice.log 2>&1); then
        echo "run.sh: ngspice failed on $deck.sp, see build/review/$deck/ngspice.log" >&2
        exit 1
    fi

    echo "=== $deck"
    declare -n figures=figures_$deck
    for name in "${figures[@]}"; do
        line=$(grep -E "^$name = [-+0-9.e]+$" "$run/ngspice.log" || true)
        if [[ -z $line ]]; then
            echo "run.sh: $name missing, see build/review/$deck/ngspice.log" >&2
            missing=1
        else
            echo "$line"
        fi
    done
    unset -n figures
done

exit $missing
