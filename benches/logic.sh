#!/usr/bin/env bash
# logic: compiles rtl/th_clkgen.sv with the self-checking bench tests/tb_th_clkgen.sv
# (Icarus Verilog, iverilog -g2012) in build/logic/ and runs it with vvp.
# Prints the bench's line of what was checked and its one figure line "failures = N".
# Exits non-zero when a tool is missing, the compile or the run fails, or the bench prints no
# figure (a check that cannot run fails); exits 0 otherwise: the figure carries the result.
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"

for tool in iverilog vvp; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "logic: $tool not found on PATH, no check run" >&2
    exit 2
  fi
done

mkdir -p "$out"
rm -f "$out/tb_th_clkgen.vvp" "$out/tb_th_clkgen.log" "$out/compile.log"

if ! iverilog -g2012 -Wall -o "$out/tb_th_clkgen.vvp" \
      "$root/rtl/th_clkgen.sv" "$root/tests/tb_th_clkgen.sv" >"$out/compile.log" 2>&1; then
  cat "$out/compile.log" >&2
  echo "logic: compile failed, no check run" >&2
  exit 3
fi

# -n: $stop and the safety stop end the run instead of entering the interactive prompt
if ! (cd "$out" && vvp -n tb_th_clkgen.vvp) >"$out/tb_th_clkgen.log" 2>&1; then
  tail -n 20 "$out/tb_th_clkgen.log" >&2
  echo "logic: vvp run failed" >&2
  exit 4
fi

fig="$(grep -E '^failures = [0-9]+$' "$out/tb_th_clkgen.log" | tail -n 1)"
if [ -z "$fig" ]; then
  tail -n 20 "$out/tb_th_clkgen.log" >&2
  echo "logic: the bench printed no failures figure" >&2
  exit 5
fi

grep -E '^checked: ' "$out/tb_th_clkgen.log" | tail -n 1
# failed checks (FAIL lines carry no '='), at most 20, to stderr; the whole log stays in build/logic/
grep -E '^FAIL' "$out/tb_th_clkgen.log" | head -n 20 >&2
echo "$fig"
exit 0
