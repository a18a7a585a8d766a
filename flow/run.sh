#!/bin/sh
# usage: flow/run.sh WORK
# runs the stock OpenROAD flow on cal_sar in WORK, which must lie outside the repository,
# then times the routed design at the slow and fast corners from its own extraction
set -e
work=$(realpath -m "${1:?usage: flow/run.sh WORK}")
flow=$(dirname "$(realpath "$0")")
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$flow/config.mk WORK_HOME=$work NUM_CORES=1"

mkdir -p "$work"
$orfs finish
$orfs run RUN_SCRIPT="$flow/timing.tcl" RUN_LOG_NAME_STEM=timing
