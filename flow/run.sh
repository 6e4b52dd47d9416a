#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
cd "$work"

# yosys-abc hangs where TERM is unset and TMPDIR is long
export TMPDIR=/tmp TERM="${TERM:-xterm}"
export MINAB_ROOT="$root"

flow() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 "$@"
}

# the stock flow up to the final reports, stopping before its lvs target, which fails as installed
flow finish > flow.log 2>&1 || { tail -40 flow.log; echo "flow failed, see $work/flow.log" >&2; exit 1; }
echo "note: the flow's lvs target is not run, since it fails as installed"

openroad -exit -no_init "$root/flow/report.tcl" > report.log 2>&1 \
    || { cat report.log; echo "timing report failed" >&2; exit 1; }
grep -E '^(setup|hold)_slack(_slow|_fast)?_ns = -?[0-9.]+(e[-+]?[0-9]+)?$' report.log
[ "$(grep -cE '^(setup|hold)_slack(_slow|_fast)?_ns = ' report.log)" = 6 ] || { cat report.log; echo "timing report incomplete" >&2; exit 1; }

# violations left by the detailed router
python3 -c 'import json, sys; print("route_violations =", json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    logs/ihp-sg13g2/minab_trim/base/5_2_route.json
