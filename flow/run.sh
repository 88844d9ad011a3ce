#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# abc hangs on a dumb terminal or a long temporary path
export TERM=xterm
TMPDIR=$(mktemp -d /tmp/fXXXX)
export TMPDIR
trap 'rm -rf "$TMPDIR"' EXIT

rm -rf "$root/build/flow"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/build/flow" NUM_CORES=2 finish
