#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  lock detector bench and synthesis check
# ---------------------------------------------------------------------------
set -euo pipefail

cd "$(dirname "${BASH_SOURCE[0]}")/../.."
build=build/rtl
mkdir -p "$build"

for tool in iverilog vvp yosys; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "run.sh: $tool not found" >&2
    exit 1
  fi
done

# Bench
iverilog -g2012 -Wall -Wno-timescale -o "$build/tb_lock_detect.vvp" \
  rtl/lock_detect.sv tests/rtl/tb_lock_detect.sv

status=0
vvp -n "$build/tb_lock_detect.vvp" >"$build/tb_lock_detect.log" 2>&1 || status=$?
sed -n '/^lock_detect: /!p' "$build/tb_lock_detect.log"

closing=$(grep -E '^lock_detect: [0-9]+ passed, [0-9]+ failed$' "$build/tb_lock_detect.log" || true)
if [[ -z "$closing" ]]; then
  echo "run.sh: bench ended without its closing line (exit $status)" >&2
  exit 1
fi
if [[ $status -ne 0 || ! "$closing" =~ ^lock_detect:\ [1-9][0-9]*\ passed,\ 0\ failed$ ]]; then
  echo "$closing"
  echo "run.sh: bench failed (exit $status)" >&2
  exit 1
fi

# Synthesis, no latch allowed
yosys -q -l "$build/yosys.log" -p "
  read_slang rtl/lock_detect.sv
  synth -top lock_detect
  select -assert-none t:\$dlatch* t:\$adlatch* t:\$dlatchsr* t:\$_DLATCH*
  check -assert
  tee -q -o $build/yosys_stat.txt stat
" >"$build/yosys.out" 2>&1 || {
  cat "$build/yosys.out" >&2
  echo "run.sh: yosys synthesis check failed" >&2
  exit 1
}
if grep -q 'Latch inferred' "$build/yosys.log"; then
  grep 'Latch inferred' "$build/yosys.log" >&2
  echo "run.sh: latch inferred" >&2
  exit 1
fi
echo "yosys: synth -top lock_detect, $(grep -E '^ +[0-9]+ cells$' "$build/yosys_stat.txt" | awk '{print $1}') cells, no latch"

echo "$closing"
