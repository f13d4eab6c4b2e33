#!/usr/bin/env bash
# stock sky130hd flow on rx_controller, then OpenSTA on the final design at each library corner alone
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
work="${SIGNOFF_DIR:-$root/build}/flow"
export TMPDIR=/tmp

rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NISRX_ROOT="$root")

# place and route
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

results="$work/results/sky130hd/rx_controller/base"
reports="$work/reports/sky130hd/rx_controller/base"

# sign-off timing, one Liberty at a time
for corner in slow fast; do
  key="${corner^^}_LIB_FILES"
  lib="$("${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p")"
  if [ ! -f "$lib" ]; then
    echo "flow: no Liberty for the $corner corner ($key is '$lib')" >&2
    exit 1
  fi
  LIBERTY="$lib" RESULTS="$results" SDC="$root/flow/constraint.sdc" \
    sta -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$corner.log" 2>&1 \
    || { tail -20 "$work/sta_$corner.log" >&2; exit 1; }
done

python3 "$root/flow/reports.py" "$reports" "$work/sta_slow.log" "$work/sta_fast.log"
