#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$root/build/ff_array

fail() {
  echo "ff_array: $*" >&2
  exit 1
}

# the machine's flow scripts and kit where the environment names none
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow scripts in $FLOW_HOME"
[ -d "$PDK_ROOT/sky130A" ] || fail "no sky130A kit in $PDK_ROOT"
[ -f "$root/rtl/rq_ff_array.sv" ] || fail "rtl/rq_ff_array.sv is missing"

# fresh run folder
rm -rf "$run"
mkdir -p "$run"

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

cd "$run"
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/ff_array/config.mk" WORK_HOME="$run" \
    > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the flow failed; log in $run/flow.log"
fi
echo "ff_array: flow finished in $((SECONDS - start)) s" >&2

cd "$root"
python3 -m rqmeasure.ff_array build/ff_array doc/ff_array.csv
