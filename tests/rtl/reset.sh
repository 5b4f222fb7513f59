#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# reset.sh  okapi_logic reset test with rx_clk stopped
# ---------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
build=${1:-$root/build/rtl/reset}
mkdir -p "$build"
cd "$root"

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "reset.sh: $tool not found" >&2
    exit 1
  fi
done

mapfile -t sources < <(grep -v '^[[:space:]]*$' tests/rtl/rtl_files.txt)
if [[ ${#sources[@]} -eq 0 ]]; then
  echo "reset.sh: tests/rtl/rtl_files.txt lists no source" >&2
  exit 1
fi

iverilog -g2012 -Wall -Wno-timescale -s tb_reset -o "$build/tb_reset.vvp" \
  "${sources[@]}" tests/rtl/tb_reset.sv

status=0
vvp -n "$build/tb_reset.vvp" >"$build/tb_reset.log" 2>&1 || status=$?

result=$(grep -E '^reset_x_bits = [0-9]+$' "$build/tb_reset.log" || true)
if [[ $status -ne 0 || -z "$result" ]]; then
  cat "$build/tb_reset.log" >&2
  echo "reset.sh: reset test did not run to its end (exit $status)" >&2
  exit 1
fi
echo "$result"
