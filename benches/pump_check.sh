#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:-build/pump_check}
mkdir -p "$run"
run=$(cd "$run" && pwd)
export PDK=ihp-sg13g2
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
cp "$PDK_ROOT/$PDK/libs.tech/ngspice/.spiceinit" "$run/.spiceinit"

fail() {
  echo "pump_check: $*" >&2
  exit 1
}

# r1 exactly as the filter draws it
awk 'BEGIN { print ".subckt r1copy vdd vss vctrl mid" }
     $1 ~ /^x/ && / rppd / { print }
     END { print ".ends r1copy" }' "$root/circuits/lf.spice" > "$run/r1copy.spice"
grep -q rppd "$run/r1copy.spice" || fail "no rppd instance found in circuits/lf.spice"

points="tt 27 1.2
tt -40 1.2
tt 105 1.2
ss 27 1.2
ss -40 1.2
ss 105 1.2
ff 27 1.2
ff -40 1.2
ff 105 1.2
ss 27 1.14
ss -40 1.14
ss 105 1.14
ff 27 1.26
ff -40 1.26
ff 105 1.26"

passives() {
  case $1 in
    tt) echo typ ;;
    ss) echo wcs ;;
    ff) echo bcs ;;
  esac
}

# one deck a point: up and down currents into a forced vctrl, and r1 near 0.6 v
simulate() {
  local process=$1 temp=$2 vdd=$3 name=$1_$2_$3
  local corner
  corner=$(passives "$process")
  cat > "$run/$name.sp" <<EOF
pump check $process $temp C $vdd V
.lib cornerMOSlv.lib mos_$process
.lib cornerRES.lib res_$corner
.lib cornerCAP.lib cap_$corner
.include $root/circuits/cp.spice
.include $run/r1copy.spice
.option temp=$temp
vdd vdd 0 $vdd
ven en 0 $vdd
vpreset preset 0 0
vup up 0 0
vupb upb 0 $vdd
vdn dn 0 0
vdnb dnb 0 $vdd
vctrl vctrl 0 0.6
xcp vdd 0 en preset up upb dn dnb vctrl cp
vr1 r1a 0 0.65
vmid r1b 0 0.6
xr1 vdd 0 r1a r1b r1copy
.control
set num_threads=1
op
let r1 = 0.05 / abs(i(vr1))
print r1
alter vup dc=$vdd
alter vupb dc=0
dc vctrl 0.3 0.9 0.05
let iup = i(vctrl)
wrdata $run/$name.up.txt iup
alter vup dc=0
alter vupb dc=$vdd
alter vdn dc=$vdd
alter vdnb dc=0
dc vctrl 0.3 0.9 0.05
let idn = -i(vctrl)
wrdata $run/$name.dn.txt idn
.endc
.end
EOF
  rm -f "$run/$name.up.txt" "$run/$name.dn.txt"
  (cd "$run" && ngspice -b "$name.sp" > "$name.log" 2>&1) || fail "ngspice failed on $name, see $run/$name.log"
  # gmin stepping recovers from a singular first matrix, so only errors count
  if grep -v "^Warning" "$run/$name.log" | grep -qiE "error|fail|too small|aborted"; then
    fail "$name: $(grep -v "^Warning" "$run/$name.log" | grep -iE -m1 "error|fail|too small|aborted")"
  fi
  local r1
  r1=$(awk '$1 == "r1" && $2 == "=" { print $3 }' "$run/$name.log")
  [ -n "$r1" ] || fail "$name: no r1 in $run/$name.log"
  paste "$run/$name.up.txt" "$run/$name.dn.txt" |
    awk -v r1="$r1" -v p="$process" -v t="$temp" -v v="$vdd" '
      NF == 4 {
        n++
        if ($3 != $1) bad = 1
        vc = $1; up = $2; dn = $4
        if (!(up > 0 && dn > 0)) bad = 1
        mean = (up + dn) / 2
        mismatch = 100 * (up > dn ? up - dn : dn - up) / mean
        if (mismatch > worst) worst = mismatch
        if (n == 1 || mean < low) low = mean
        if (n == 1 || mean > high) high = mean
        if (vc > 0.5999 && vc < 0.6001) { up06 = up; dn06 = dn; found = 1 }
      }
      END {
        if (n != 13 || bad || !found || !(r1 > 0)) exit 1
        icp = (up06 + dn06) / 2
        printf "%s %s %s %.2f %.2f %.2f %.4f %.4f %.2f %.2f\n", p, t, v,
          up06 * 1e6, dn06 * 1e6, icp * 1e6, r1 / 1e3, icp * r1, worst, 100 * (high - low) / icp
      }' || fail "$name: measure failed or incomplete (see $run/$name.log)"
}

results=$run/results.txt
: > "$results"
while read -r process temp vdd; do
  simulate "$process" "$temp" "$vdd" >> "$results"
done <<< "$points"

awk '
  NR == 1 { reference = $8 }
  {
    deviation = 100 * ($8 / reference - 1)
    size = deviation < 0 ? -deviation : deviation
    if (size > worst) worst = size
    if ($3 == 1.2 && size > nominal) nominal = size
    line[NR] = sprintf("%-7s %6s %5s %8s %8s %8s %8s %7s %+7.2f %7s %7s", $1, $2, $3, $4, $5, $6, $7, $8, deviation, $9, $10)
  }
  END {
    printf "%-7s %6s %5s %8s %8s %8s %8s %7s %7s %7s %7s\n", "process", "temp_c", "vdd_v", "iup_ua", "idn_ua",
      "icp_ua", "r1_kohm", "icpr1_v", "dev_pct", "updn_pct", "span_pct"
    for (i = 1; i <= NR; i++) print line[i]
    printf "largest deviation of icp*r1 from tt 27 C 1.2 V: %.2f %% over all points, %.2f %% at 1.2 V\n", worst, nominal
  }' "$results"
