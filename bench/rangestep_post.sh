# Settling after each RANGE edge of rangestep.sp to 0.5 % of the new final value, each case printed
set -euo pipefail

figures=()
for point in 0.2m 2m 15m; do
    for from in 0 1; do
        name="t_${point%m}mv_from${from}_us"
        name="${name/./p}"
        figure=$(python3 tools/measure.py settle "$SIGNOFF_DIR/rangestep_${point}_${from}.txt" \
            --signal 'v(vout)' --trigger 'v(edge)' --level 0.5 --band 0.005 --window 1e-6 \
            --min-final 1e-3 --name "$name")
        echo "$figure"
        figures+=("$figure")
    done
done
python3 tools/measure.py worst "${figures[@]}" --take max --name t_settle_us
