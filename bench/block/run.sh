#!/usr/bin/env bash
# Runs one bench outside sign-off: bash bench/block/run.sh BENCH [CORNER] [VIEW]
set -euo pipefail
bench=${1:?bench name}; corner=${2:-tt}; view=${3:-schematic}
root=$(cd "$(dirname "$0")/../.." && pwd)
deck=$root/bench/block/$bench.sp
[ -f "$deck" ] || deck=$root/bench/$bench.sp
[ -f "$deck" ] || { echo "no bench $bench in bench/block/ or bench/" >&2; exit 2; }
models=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice

# the corners of signoff/ulu_fold.limits.toml, then the crossings of make crossings
case $corner in
  tt)      mos=tt; rc=typ; vdd=1.2;  temp=27 ;;
  ss_hot)  mos=ss; rc=wcs; vdd=1.08; temp=85 ;;
  ss_cold) mos=ss; rc=wcs; vdd=1.08; temp=-40 ;;
  ff_cold) mos=ff; rc=bcs; vdd=1.32; temp=-40 ;;
  slow_cold)     mos=ss; rc=typ; vdd=1.08; temp=-40 ;;
  fast_hot_low)  mos=ff; rc=typ; vdd=1.08; temp=85 ;;
  ss_passive_bcs) mos=ss; rc=bcs; vdd=1.08; temp=27 ;;
  ff_passive_wcs) mos=ff; rc=wcs; vdd=1.32; temp=27 ;;
  *) echo "unknown corner $corner (tt ss_hot ss_cold ff_cold; crossings slow_cold fast_hot_low ss_passive_bcs ff_passive_wcs)" >&2; exit 2 ;;
esac

# merged: the sign-off's leaf netlists; extracted: signoff's own, a device a finger
case $view in
  schematic) parts=(); mark= ;;
  merged)    parts=("$root"/build/merged/{core,cmfb,ref}.spice)
             mark="extracted by the project: Magic's parallel fingers merged with m" ;;
  extracted) parts=("$root"/build/extracted/{core,cmfb,ref}.spice); mark="extracted by Magic" ;;
  *) echo "unknown view $view (schematic merged extracted)" >&2; exit 2 ;;
esac
for n in "${parts[@]}"; do
  [ -f "$n" ] || { echo "no $n: run make pex" >&2; exit 2; }
  first="* $(basename "$n" .spice), $mark"
  [ "$(head -n 1 "$n")" = "$first" ] || { echo "$n does not begin with '$first': run make pex" >&2; exit 2; }
done

dir=$root/build/block/$bench/${corner}_$view
mkdir -p "$dir"
for f in "$models"/osdi/*.osdi; do echo "osdi '$f'"; done > "$dir/.spiceinit"

# the bench's title line, the corner, every netlist, then the bench with $ROOT set as sign-off does
{
  head -n 1 "$deck"
  echo "* corner $corner: mos_$mos res_$rc cap_$rc, $vdd V, $temp C"
  echo ".lib $models/models/cornerMOSlv.lib mos_$mos"
  echo ".lib $models/models/cornerRES.lib res_$rc"
  echo ".lib $models/models/cornerCAP.lib cap_$rc"
  echo ".temp $temp"
  echo ".param vdd=$vdd"
  # ngspice keeps the first definition of a subcircuit, so the extracted leaves come first
  for n in "${parts[@]}" "$root"/build/xschem/*.spice; do
    [ -f "$n" ] && echo ".include $n"
  done
  tail -n +2 "$deck" | sed "s#\$ROOT#$root#g"
} > "$dir/run.sp"

cd "$dir"
ngspice -b run.sp 2>&1 | tee run.log
! grep -qiE 'timestep too small|^error|fatal' run.log
