#!/bin/sh
# Trim controller through the stock OpenROAD flow

set -eu

if [ $# -lt 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER [MAKE_TARGET...]" >&2
  exit 2
fi
work=$1
shift

flow_dir=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# start from an empty work folder
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# Yosys's abc hangs when TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp
case "${TERM:-dumb}" in
  dumb) export TERM=xterm ;;
esac

echo "flow: trim_ctrl in $work" >&2
cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
  NUM_CORES="${NUM_CORES:-2}" "$@"
