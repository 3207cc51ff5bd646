#!/bin/sh
# Follower lag study: follower_lag.sp for each candidate at the six corners
#
# Run from the project's root with PDK_ROOT set. Each run is one ngspice
# process with one thread, in build/work/follower_lag. The sizing script's
# ramp section takes the printed changes and swings as its measured figures.
set -e
work=build/work/follower_lag
mkdir -p "$work"
cp benches/review/follower_lag.sp "$work/"
printf 'set ngbehavior=hsa\nset num_threads=1\n' > "$work/.spiceinit"
cd "$work"
for candidate in "4 0.5 20e-6 8 0.5 2" "16 0.35 40e-6 16 0.5 2" "32 0.35 40e-6 16 0.5 2" "64 0.35 40e-6 24 0.5 4" \
                 "16 0.35 80e-6 24 0.5 4" "32 0.35 80e-6 32 0.5 4" "32 0.35 120e-6 40 0.5 4" "32 0.35 200e-6 64 0.5 8"; do
  set -- $candidate
  printf '.param w=%s l=%s current=%s source_w=%s source_l=%s fingers=%s\n' "$@" > sizes.inc
  for corner in "tt_hot tt 125" "tt_cold tt -40" "ss_hot ss 125" "ss_cold ss -40" "ff_hot ff 125" "ff_cold ff -40"; do
    set -- $corner
    printf '.lib "%s/sky130A/libs.tech/combined/sky130.lib.spice" %s\n.temp %s\n' "$PDK_ROOT" "$2" "$3" > corner.inc
    echo "$candidate $1 $(OMP_NUM_THREADS=1 ngspice -b follower_lag.sp 2>&1 | grep '^follower_lag:' | cut -d' ' -f2-)"
  done
done
