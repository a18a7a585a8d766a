#!/bin/sh
# usage: flow/run.sh WORK [synth]
# runs the stock OpenROAD flow on cal_sar in WORK, which must lie outside the repository, then
# times the routed design at the slow and fast corners from its own extraction. with synth, only
# the synthesised netlist is made
set -e
work=$(realpath -m "${1:?usage: flow/run.sh WORK [synth]}")
flow=$(dirname "$(realpath "$0")")
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$flow/config.mk WORK_HOME=$work NUM_CORES=1"

mkdir -p "$work"
if [ "$2" = synth ]; then
    $orfs synth
    exit
fi
$orfs finish
$orfs run RUN_SCRIPT="$flow/timing.tcl" RUN_LOG_NAME_STEM=timing
