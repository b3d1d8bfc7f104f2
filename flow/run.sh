#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
gds=$work/results/ihp-sg13g2/sensor_ctrl/base/6_final.gds

# Yosys and ABC write their scratch files under TMPDIR
export TMPDIR=/tmp

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/drc"
mkdir -p "$work/drc"

# STOCK FLOW
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: ORFS failed, see $work/flow.log" >&2
  exit 1
fi

# KIT DRC
# run_drc.py exits 1 both on markers and on a crash, and it writes the merged
# report only once every table has finished, so its exit status is not used.
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$gds" \
  --topcell=sensor_ctrl --run_dir="$work/drc" --mp=1 --density_thr=2 \
  --disable_extra_rules --antenna > "$work/drc.log" 2>&1 || true

# FIGURES
cd "$root"
python3 -m pecan_listen.flow "$work"
