# Wake-up of wakeup.sp to 0.5 % of final, and VOUT's peak beyond its final value, both from EN
set -euo pipefail

# A channel that never woke settles on its leakage, so the final value must reach half the ideal.
wake=(--signal 'v(vout)' --trigger 'v(enn)' --level 0.5 --window 1e-6 --reference 'v(ideal)' --min-share 0.5)
python3 tools/measure.py settle "$SIGNOFF_DIR/wakeup.txt" "${wake[@]}" --band 0.005 --name t_settle_us
python3 tools/measure.py overshoot "$SIGNOFF_DIR/wakeup.txt" "${wake[@]}" --full-scale 2 --name overshoot_pct
