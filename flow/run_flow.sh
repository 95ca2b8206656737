#!/bin/bash
# ----------------------------------------------------------------------------
# run_flow.sh  combiner through the stock OpenROAD flow
# ----------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow folder}"

# yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

# a fresh run every time, so that no earlier result is read
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish
