# clkgen_tb.sh: sourced by benches/logic.sh (RTL) and benches/gatelevel.sh (the flow's
# netlists). run_clkgen_tb TAG OUT ARGS... compiles the self-checking bench tests/tb_th_clkgen.sv
# with the design files and options in ARGS (Icarus Verilog, iverilog -g2012) into OUT/TAG.vvp,
# runs it with vvp, prints the bench's line of what was checked and its figure line
# "failures = N" (failed checks, at most 20, to stderr; the whole log stays in OUT/TAG.log).
# Returns 3 when the compile fails, 4 when the run fails, 5 when the bench prints no figure.
# need_clkgen_tb_tools TAG returns 2, with the reason, when iverilog or vvp is not on PATH.
need_clkgen_tb_tools() {
  local tool
  for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null 2>&1; then
      echo "$1: $tool not found on PATH, no check run" >&2
      return 2
    fi
  done
}

run_clkgen_tb() {
  local tag=$1 out=$2 fig
  shift 2
  mkdir -p "$out"
  rm -f "$out/$tag.vvp" "$out/$tag.log" "$out/$tag.compile.log"
  if ! iverilog -g2012 -o "$out/$tag.vvp" "$@" >"$out/$tag.compile.log" 2>&1; then
    tail -n 20 "$out/$tag.compile.log" >&2
    echo "$tag: compile failed, no check run" >&2
    return 3
  fi
  # -n: $stop and the safety stop end the run instead of entering the interactive prompt
  if ! (cd "$out" && vvp -n "$tag.vvp") >"$out/$tag.log" 2>&1; then
    tail -n 20 "$out/$tag.log" >&2
    echo "$tag: vvp run failed" >&2
    return 4
  fi
  fig="$(grep -E '^failures = [0-9]+$' "$out/$tag.log" | tail -n 1)"
  if [ -z "$fig" ]; then
    tail -n 20 "$out/$tag.log" >&2
    echo "$tag: the bench printed no failures figure" >&2
    return 5
  fi
  grep -E '^checked: ' "$out/$tag.log" | tail -n 1
  grep -E '^FAIL' "$out/$tag.log" | head -n 20 >&2
  echo "$fig"
  return 0
}
