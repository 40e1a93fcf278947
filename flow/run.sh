#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${JABFWD_FLOW_DIR:-$root/build/flow}
if [[ -z ${FLOW_HOME:-} || ! -f $FLOW_HOME/Makefile ]]; then
  echo "run.sh: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

# Every run starts clean. make runs inside the work folder, since some steps write to the
# current folder and FLOW_HOME must stay untouched.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  JABFWD_ROOT="$root" "$@"
