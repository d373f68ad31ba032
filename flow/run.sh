#!/usr/bin/env bash
# wake_seq flow run
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: flow/run.sh OUTPUT_DIR [TARGET...]" >&2
    exit 2
fi

flow_dir=$(realpath "$(dirname "$0")")
work_home=$(realpath -m "$1")
shift

# keep the flow's outputs out of the sources and the kit
case "$work_home/" in
    "$flow_dir"/*|"$(realpath -m "$FLOW_HOME")"/*)
        echo "flow/run.sh: OUTPUT_DIR must lie outside flow/ and \$FLOW_HOME" >&2
        exit 2 ;;
esac
mkdir -p "$work_home"

# keep abc's scratch paths short
export TMPDIR=$(mktemp -d /tmp/wsq.XXXXXX)
trap 'rm -rf "$TMPDIR"' EXIT

# run the stock flow with every output under the work folder
cd "$work_home"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$flow_dir/config.mk" \
    WORK_HOME="$work_home" \
    NUM_CORES="${NUM_CORES:-2}" \
    "$@"
