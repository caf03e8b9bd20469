# Settling after the RANGE edge of rangestep.sp to 0.5 % of the new final value, and VOUT beyond the span of its values before and after the edge
set -euo pipefail

edge=(--signal 'v(vout)' --trigger 'v(edge)' --level 0.5 --window 1e-6)
python3 tools/measure.py settle "$SIGNOFF_DIR/rangestep.txt" "${edge[@]}" --band 0.005 --min-final 1e-3 --name t_settle_us
python3 tools/measure.py kick "$SIGNOFF_DIR/rangestep.txt" "${edge[@]}" --full-scale 2 --min-final 1e-3 --name kick_pct
