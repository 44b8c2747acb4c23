#!/usr/bin/env bash
# Run one block bench at one corner: harness/run_block.sh benches/NAME.sp [CORNER]
# CORNER is a signed-off corner (tt, ss_hot, ff_cold) or a crossing (ss_cold, ff_hot,
# ff_cold_slow_rc, ss_hot_fast_rc).
# The deck includes corner.spice, then its cells as cells/NAME.sp (or benches/NAME.sp).
set -euo pipefail
deck=$1
corner=${2:-tt}
top=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
run=${RUN_DIR:-$top/build/bench/${name}_${corner}}

case $corner in
  tt)      model=TT; vdd=0.70;  temp=25;  scale=1.0 ;;
  ss_hot)  model=SS; vdd=0.665; temp=125; scale=1.2 ;;
  ff_cold) model=FF; vdd=0.735; temp=-40; scale=0.8 ;;

  # crossings, run outside sign-off
  ss_cold)         model=SS; vdd=0.665; temp=-40; scale=1.2 ;;
  ff_hot)          model=FF; vdd=0.665; temp=125; scale=0.8 ;;
  ff_cold_slow_rc) model=FF; vdd=0.735; temp=-40; scale=1.2 ;;
  ss_hot_fast_rc)  model=SS; vdd=0.665; temp=125; scale=0.8 ;;

  *) echo "unknown corner $corner" >&2; exit 2 ;;
esac

rm -rf "$run"
mkdir -p "$run"
cat > "$run/.spiceinit" <<INIT
set num_threads=1
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
INIT

# corner header, the same values signoff uses for its three corners
{
  echo "* $corner"
  echo ".include $PDK_ROOT/asap7/models/ngspice/7nm_$model.pm"
  echo ".temp $temp"
  echo ".param vdd=$vdd rscale=$scale cscale=$scale"
  echo ".include $top/cells/wire.inc"
} > "$run/corner.spice"

ln -s "$top/cells" "$run/cells"
ln -s "$top/benches" "$run/benches"
cp "$top/$deck" "$run/deck.sp" 2>/dev/null || cp "$deck" "$run/deck.sp"
cd "$run"
ngspice -b deck.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
grep -q "Simulation executed\|Total analysis time\|= " run.log || { echo "no result in $run/run.log" >&2; exit 1; }
grep -iE "^(error|.*fatal)" run.log >&2 && exit 1
echo "run folder: $run"
