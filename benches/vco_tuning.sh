#!/usr/bin/env bash
# usage: vco_tuning.sh tt|slow|fast OUTPUT_FOLDER
set -u

corner=${1:?corner tt, slow or fast}
output=${2:?output folder}
circuits=$(cd "$(dirname "$0")/../circuits" && pwd)

case $corner in
    tt) mos=tt; passive=typ; vdd=1.2; temp=27; vtail=0.46 ;;
    slow) mos=ss; passive=wcs; vdd=1.14; temp=105; vtail=0.51 ;;
    fast) mos=ff; passive=bcs; vdd=1.26; temp=-40; vtail=0.42 ;;
    *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
mkdir -p "$output"
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$output/" || exit 2
cd "$output" || exit 2

vctrl_points="0.3 0.45 0.6 0.75 0.9"
target=0.6
# the kick is the differential .ic; through the coil's 2.86 ohm it leaves about
# 17 ma in the winding, which rings the tank up to about 0.6 v at once
kick=0.024
settle=1.5e-9
stop=4.5e-9
common_mode=$(awk -v v=$vdd 'BEGIN { printf "%.4f", 0.7 * v }')
failures=0
csv=vco_tuning_$corner.csv
echo "band,vctrl,freq_ghz,amp_vdiff_peak,vtail,idd_ma,common_mode,tail_vds,drift_ppm,cpu_s" > "$csv"

# run one band point
run_point() {
    local band=$1 control=$2 gate=$3 name bits level
    name=point_${corner}_b${band}_v${control}
    bits=""
    for bit in 4 3 2 1 0; do
        if (( (band >> bit) & 1 )); then level=$vdd; else level=0; fi
        bits+="vband$bit band$bit 0 $level"$'\n'
    done
    cat > "$name.sp" <<EOF
vco band point
.lib cornerMOSlv.lib mos_$mos
.lib cornerRES.lib res_$passive
.lib cornerCAP.lib cap_$passive
.include $circuits/coil.spice
.include $circuits/capbank.spice
.include $circuits/vco.spice
.temp $temp
.option method=trap

vdd vdd 0 $vdd
vss vss 0 0
vtail vtail 0 $gate
vctrl vctrl 0 $control
ven en 0 $vdd
${bits}
xvco vdd vss vtail vctrl band4 band3 band2 band1 band0 en tankp tankn vco
xloadp tankp vss cparasitic c=35f
xloadn tankn vss cparasitic c=35f
.ic v(tankp)={$common_mode+$kick} v(tankn)={$common_mode-$kick}

.control
set num_threads=1
option klu
* tighter truncation control keeps the nqs varactor model from stalling on a
* tiny time step
option trtol=1
tran 2.5p $stop 0 2.5p
let vd = v(tankp) - v(tankn)
meas tran period_first trig vd val=0 rise=1 td=$settle targ vd val=0 rise=11 td=$settle
meas tran period_last trig vd val=0 rise=11 td=$settle targ vd val=0 rise=21 td=$settle
meas tran top max vd from=$settle to=$stop
meas tran bottom min vd from=$settle to=$stop
meas tran supply avg i(vdd) from=$settle to=$stop
meas tran middle avg v(tankp) from=$settle to=$stop
meas tran tailnode avg v(xvco.tail) from=$settle to=$stop
meas tran footnode avg v(xvco.foot) from=$settle to=$stop
let freq = 20 / (period_first + period_last) / 1e9
let drift = (period_first - period_last) / period_last * 1e6
let amp = (top - bottom) / 2
let idd = -supply * 1e3
let vds = tailnode - footnode
echo "result $&freq $&amp $&idd $&middle $&vds $&drift"
.endc
.end
EOF
    local log=$name.log
    TIMEFORMAT=%U
    cpu=$( { time timeout 300 ngspice -b "$name.sp" > "$log" 2>&1; } 2>&1 ) || { echo "ngspice failed: $name" >&2; return 1; }
    if grep -qiE "failed|error|aborted|too small" "$log"; then
        echo "simulation or measure failed: $name" >&2
        return 1
    fi
    read -r freq amp idd middle vds drift < <(awk '/^result / { print $2, $3, $4, $5, $6, $7 }' "$log")
    if ! awk -v f="${freq:-x}" -v a="${amp:-x}" 'BEGIN { exit !(f > 1 && f < 20 && a > 0.05) }'; then
        echo "no oscillation measured: $name" >&2
        return 1
    fi
    if ! awk -v d="$drift" 'BEGIN { exit !(d * d < 250 * 250) }'; then
        echo "frequency still moving, $drift ppm between the two halves: $name" >&2
        return 1
    fi
}

# common mode first, so that the kick does not step the varactor bias nodes
run_point 16 0.6 "$vtail" || exit 1
common_mode=$middle

for band in $(seq 31 -1 0); do
    # vtail for 0.6 v peak at vctrl = 0.6 v, by secant from the last band
    previous_gate=""
    for attempt in 1 2 3 4 5; do
        run_point "$band" 0.6 "$vtail" || { failures=$((failures + 1)); continue 2; }
        common_mode=$middle
        if awk -v a="$amp" -v t=$target 'BEGIN { exit !((a - t) ^ 2 < (0.005 * t) ^ 2) }'; then
            break
        fi
        if [ "$attempt" = 5 ]; then
            echo "amplitude did not reach $target v: band $band" >&2
            failures=$((failures + 1))
            break
        fi
        if [ -n "$previous_gate" ]; then
            slope=$(awk -v a="$amp" -v b="$previous_amp" -v g="$vtail" -v h="$previous_gate" \
                'BEGIN { s = (a - b) / (g - h); if (s < 0.5 || s > 20) s = 3.2; print s }')
        else
            slope=3.2
        fi
        previous_gate=$vtail
        previous_amp=$amp
        vtail=$(awk -v g="$vtail" -v a="$amp" -v t=$target -v s="$slope" 'BEGIN { printf "%.4f", g + (t - a) / s }')
    done
    declare -A line=()
    line[0.6]="$band 0.6 $freq $amp"
    echo "$band,0.6,$freq,$amp,$vtail,$idd,$middle,$vds,$drift,$cpu" >> "$csv"

    for control in $vctrl_points; do
        [ "$control" = 0.6 ] && continue
        if run_point "$band" "$control" "$vtail"; then
            line[$control]="$band $control $freq $amp"
            echo "$band,$control,$freq,$amp,$vtail,$idd,$middle,$vds,$drift,$cpu" >> "$csv"
        else
            failures=$((failures + 1))
        fi
    done
    for control in $vctrl_points; do
        [ -n "${line[$control]:-}" ] && echo "${line[$control]}"
    done
    unset line
done

exit $(( failures > 0 ))
