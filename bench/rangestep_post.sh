# Settling after the RANGE edge of each transient of rangestep.sp to 0.5 % of the new final value
set -euo pipefail

settle() {
    python3 tools/measure.py settle "$SIGNOFF_DIR/rangestep_$1.txt" --signal 'v(vout)' --trigger 'v(edge)' \
        --level 0.5 --band 0.005 --window 1e-6 --min-final 1e-3 --name "$2"
}

up=$(settle 0 t_up_us)
down=$(settle 1 t_down_us)
echo "$up"
echo "$down"
python3 tools/measure.py worst "$up" "$down" --take max --name t_settle_us
