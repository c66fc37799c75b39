#!/usr/bin/env bash
# usage: benches/blocks/core_offset.sh [SAMPLES] [OUTDIR]
# spread of v(e1) - v(e8) at tt, 27 c, 1.8 v with the kit's mismatch on, one seed a run
set -euo pipefail
samples=${1:-40}
out=${2:-build/blocks/core_offset}
root=$(cd "$(dirname "$0")/../.." && pwd)
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
mkdir -p "$out"
cd "$out"
printf 'set num_threads=1\nset ngbehavior=hsa\n' > .spiceinit
export SPICE_USERINIT_DIR=$PWD

for seed in $(seq 1 "$samples"); do
  cat > "offset_$seed.sp" <<DECK
* core offset, seed $seed
.lib $lib tt_mm
.option seed=$seed
.temp 27
.include $root/circuits/sensor_core.spice
vsupply VDD 0 1.8
iref IREF 0 2u
xcore VDD 0 IREF E1 E8 VBP VBC sensor_core
.control
op
print v(e1)-v(e8)
.endc
.end
DECK
done

seq 1 "$samples" | xargs -P 2 -I{} sh -c 'ngspice -b offset_{}.sp > offset_{}.log 2>&1 || { tail -5 offset_{}.log >&2; exit 255; }'
grep -h 'v(e1)-v(e8)' offset_*.log | awk '{ n++; s += $NF; q += $NF * $NF }
  END { m = s / n; printf "samples = %d\ndifference_mean_mv = %.4f\ndifference_sigma_mv = %.4f\n", n, m * 1e3, sqrt((q - n * m * m) / (n - 1)) * 1e3 }'
