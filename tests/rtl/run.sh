#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# run.sh  logic benches, reset test and synthesis checks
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

mapfile -t sources < <(grep -v '^[[:space:]]*$' tests/rtl/rtl_files.txt)
if [[ ${#sources[@]} -eq 0 ]]; then
  echo "run.sh: tests/rtl/rtl_files.txt lists no source" >&2
  exit 1
fi

# ---------------------------------------------------------------------------
# Self-checking benches
# ---------------------------------------------------------------------------
closings=()

run_bench() {
  local name=$1
  shift
  iverilog -g2012 -Wall -Wno-timescale -s "tb_$name" -o "$build/tb_$name.vvp" "$@"

  local status=0
  vvp -n "$build/tb_$name.vvp" >"$build/tb_$name.log" 2>&1 || status=$?
  sed -n "/^$name: /!p" "$build/tb_$name.log"

  local closing
  closing=$(grep -E "^$name: [0-9]+ passed, [0-9]+ failed\$" "$build/tb_$name.log" || true)
  if [[ -z "$closing" ]]; then
    echo "run.sh: $name bench ended without its closing line (exit $status)" >&2
    exit 1
  fi
  if [[ $status -ne 0 || ! "$closing" =~ ^$name:\ [1-9][0-9]*\ passed,\ 0\ failed$ ]]; then
    echo "$closing"
    echo "run.sh: $name bench failed (exit $status)" >&2
    exit 1
  fi
  closings+=("$closing")
}

run_bench lock_detect rtl/count_crossing.sv rtl/lock_detect.sv tests/rtl/tb_lock_detect.sv
run_bench okapi_logic "${sources[@]}" tests/rtl/tb_okapi_logic.sv

# ---------------------------------------------------------------------------
# Reset test, no unknown output bit allowed
# ---------------------------------------------------------------------------
reset_line=$(bash tests/rtl/reset.sh "$build") || exit 1
if [[ "$reset_line" != "reset_x_bits = 0" ]]; then
  echo "$reset_line"
  echo "run.sh: unknown output bits after reset" >&2
  exit 1
fi

# ---------------------------------------------------------------------------
# Synthesis, no latch allowed
# ---------------------------------------------------------------------------
synthesise() {
  local top=$1
  shift
  yosys -q -l "$build/yosys_$top.log" -p "
    read_slang $*
    synth -top $top
    select -assert-none t:\$dlatch* t:\$adlatch* t:\$dlatchsr* t:\$_DLATCH*
    check -assert
    tee -q -o $build/yosys_${top}_stat.txt stat
  " >"$build/yosys_$top.out" 2>&1 || {
    cat "$build/yosys_$top.out" >&2
    echo "run.sh: yosys synthesis check of $top failed" >&2
    exit 1
  }
  if grep -q 'Latch inferred' "$build/yosys_$top.log"; then
    grep 'Latch inferred' "$build/yosys_$top.log" >&2
    echo "run.sh: latch inferred in $top" >&2
    exit 1
  fi

  local cells flops
  cells=$(grep -E '^ +[0-9]+ cells$' "$build/yosys_${top}_stat.txt" | awk '{print $1}')
  flops=$(grep -E '^ +[0-9]+ +\$_DFF' "$build/yosys_${top}_stat.txt" | awk '{n += $1} END {print n + 0}')
  echo "yosys: synth -top $top, $cells cells ($flops flops), no latch"
}

synthesise lock_detect rtl/count_crossing.sv rtl/lock_detect.sv
synthesise okapi_logic "${sources[@]}"

echo "$reset_line"
printf '%s\n' "${closings[@]}"
