#!/usr/bin/env bash
# logic: compiles rtl/th_clkgen.sv with the self-checking bench tests/tb_th_clkgen.sv
# (Icarus Verilog, iverilog -g2012) in build/logic/ and runs it with vvp.
# Prints the bench's line of what was checked and its one figure line "failures = N".
# Exits non-zero when a tool is missing, the compile or the run fails, or the bench prints no
# figure (a check that cannot run fails); exits 0 otherwise: the figure carries the result.
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="${SIGNOFF_DIR:-$root/build/logic}"

. "$root/benches/clkgen_tb.sh"
need_clkgen_tb_tools logic || exit 2

# shared compile, run and figure (benches/clkgen_tb.sh); -Wall on the RTL
run_clkgen_tb tb_th_clkgen "$out" -Wall "$root/rtl/th_clkgen.sv" "$root/tests/tb_th_clkgen.sv"
exit $?
