#!/usr/bin/env bash
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: cosim/build.sh OUTPUT_DIR" >&2
  exit 2
fi

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
case "$out/" in
  "$root"/rtl/* | "$root"/cosim/* | "$root"/tests/*)
    echo "cosim/build.sh: $out is inside the source tree" >&2
    exit 2
    ;;
esac

# vlnggen names its output after the first .v argument, so with .sv sources
# it writes .so and _obj_dir in the working directory, and the library is renamed
cd "$out"
rm -rf _obj_dir .so tidal_cosim.so inputs.h outputs.h inouts.h
ngspice vlnggen -- --top-module tidal_cosim "$root"/rtl/*.sv < /dev/null > vlnggen.log 2>&1 || true
if [ ! -f .so ]; then
  tail -n 30 vlnggen.log >&2
  echo "cosim/build.sh: vlnggen made no library, see $out/vlnggen.log" >&2
  exit 1
fi
mv .so tidal_cosim.so
echo "$out/tidal_cosim.so"
