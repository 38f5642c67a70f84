#!/bin/sh
set -e
cd "$(dirname "$0")/../.."
build=$(realpath -m "${1:-${SIGNOFF_DIR:-build}/logic-bench}")
mkdir -p "$build"

# Build output goes to a log, so only the cases and figures reach stdout.
if ! make -C benches/logic BUILD="$build" >"$build/build.log" 2>&1; then
  cat "$build/build.log" >&2
  echo "logic bench: build failed" >&2
  exit 1
fi
exec "$build/logic_bench" tests/cases/logic
