#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${1:-${SIGNOFF_DIR:-$root/build/runs/flow}}

fail() {
  echo "flow: $*" >&2
  exit 1
}

# the machine's flow scripts and kit where the environment names none
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD flow scripts in $FLOW_HOME"
[ -d "$PDK_ROOT/sky130A" ] || fail "no sky130A kit in $PDK_ROOT"
[ -f "$root/rtl/rq_bist.sv" ] || fail "rtl/rq_bist.sv is missing"

# a fresh run, so that no report of an earlier one is read
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run"/{logs,objects,reports,results} "$run/flow.log"

# yosys-abc hangs with a long TMPDIR
export TMPDIR=/tmp

cd "$run"
start=$SECONDS
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" \
    > "$run/flow.log" 2>&1; then
  tail -n 30 "$run/flow.log" >&2
  fail "the flow failed; log in $run/flow.log"
fi
echo "flow: finished in $((SECONDS - start)) s" >&2

cd "$root"
python3 -m rqmeasure.flow "$run"
