#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 OUTDIR" >&2
  exit 2
fi

flow_dir="$(cd "$(dirname "$0")" && pwd)"
project_dir="$(dirname "$flow_dir")"
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
flow_home="$(cd "$FLOW_HOME" && pwd)"
[ -f "$flow_home/Makefile" ] || { echo "$flow_home holds no Makefile" >&2; exit 1; }

# OUTPUT FOLDER
out="$(realpath -m "$1")"
case "$out/" in
  "$flow_home"/*) echo "$out lies inside FLOW_HOME" >&2; exit 1 ;;
  "$project_dir/build/"*) ;;
  "$project_dir"/*) echo "$out lies in the source tree outside build/" >&2; exit 1 ;;
esac
mkdir -p "$out"

# Every run starts clean: the flow's own dependencies do not cover this configuration.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"

# FLOW
# make runs from the output folder, so that nothing a tool drops in its working
# folder lands in FLOW_HOME. Stages run one at a time, each on two threads.
cd "$out"
make -f "$flow_home/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$out" \
  NUM_CORES=2 \
  all
