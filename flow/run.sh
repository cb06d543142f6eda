#!/usr/bin/env bash
set -euo pipefail

work=${1:-${SIGNOFF_DIR:-}}
if [[ -z $work ]]; then
    echo "usage: flow/run.sh WORK_FOLDER (or set SIGNOFF_DIR)" >&2
    exit 2
fi
if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
    echo "FLOW_HOME does not name the OpenROAD flow scripts" >&2
    exit 2
fi
source_folder=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$work"
work=$(cd "$work" && pwd)

# yosys-abc writes its scratch files under TMPDIR
export TMPDIR=/tmp
make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_folder/config.mk" \
    WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES=2 finish
