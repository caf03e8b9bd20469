# Start-up figures from the bias unit current of the three transients of startup.sp; the row takes the worse of the EN edge and the 1 us ramp.
set -euo pipefail

measure() {
    python3 tools/measure.py startup --signal '@n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]' \
        --tolerance 0.1 --window 1e-6 --min-final 1.25e-6 "$@"
}

edge=$(measure "$SIGNOFF_DIR/startup_en.txt" --trigger 'v(enn)' --level 0.5 --name t_start_en_us)
ramp=$(measure "$SIGNOFF_DIR/startup_ramp.txt" --start 1e-6 --name t_start_ramp_us)
slow=$(measure "$SIGNOFF_DIR/startup_slow.txt" --start 1e-6 --name t_start_slow_us)
echo "$edge"
echo "$ramp"
echo "$slow"
python3 tools/measure.py worst "$edge" "$ramp" --take max --name t_start_us
