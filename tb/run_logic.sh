#!/usr/bin/env bash
# Logic bench and reset test
set -euo pipefail

out=${SIGNOFF_DIR:-build/logic}
sources=(rtl/aardec_gray.sv rtl/aardec_seq.sv rtl/aardec_logic.sv)
mkdir -p "$out"

total=0
for bench in logic reset; do
  top=aardec_${bench}_tb
  log=$out/$top.log

  # Compile the bench with the logic
  echo "== compiling $top"
  if ! iverilog -g2012 -Wall -s "$top" -o "$out/$top.vvp" "tb/$top.sv" "${sources[@]}"; then
    echo "error: $top does not compile" >&2
    exit 1
  fi

  # Run it and keep its log
  echo "== running $top"
  if ! vvp -n "$out/$top.vvp" | tee "$log"; then
    echo "error: $top stopped before its summary" >&2
    exit 1
  fi

  # Read the failure count from its one summary line
  summary=$(grep -E "^$top: .*, [0-9]+ failures$" "$log" || true)
  if [ "$(printf '%s\n' "$summary" | grep -c .)" != 1 ]; then
    echo "error: $top printed no single summary line" >&2
    exit 1
  fi
  count=$(printf '%s\n' "$summary" | sed -E 's/.*, ([0-9]+) failures$/\1/')
  echo "== $top: $count failed checks"
  total=$((total + count))
done

echo "failures = $total"
