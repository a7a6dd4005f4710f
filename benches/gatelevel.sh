#!/usr/bin/env bash
# gatelevel: runs the self-checking bench tests/tb_th_clkgen.sv on a gate-level netlist of
# th_clkgen (the flow's synthesised 1_2_yosys.v or its final 6_final.v) with the kit's cell
# models, in Icarus Verilog (iverilog -g2012).
#   bash benches/gatelevel.sh NETLIST OUTDIR
# Models: $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v and
# sky130_fd_sc_hd.v, read where they lie, with -DFUNCTIONAL (no timing checks) and
# -DUNIT_DELAY=#1 (each flip-flop 1 ns from clock or reset to output; gates without delay),
# and without USE_POWER_PINS: the models' variant without power pins, as the flow writes its
# netlists without them. The outputs then change 1 ns after a clk edge (2 ns after rst_n falls,
# through the synchroniser), so the bench samples 3 ns after each edge, accepts output changes
# up to 2 ns after an edge, and checks the reset state 2.5 ns after rst_n falls.
# The final netlist holds no fill, tap or decap cells: the flow writes 6_final.v without its
# physical-only cells (write_verilog -remove_cells), which have no logic.
# Prints the bench's line of what was checked and its figure line "failures = N". Exits
# non-zero when a tool, the netlist or a model is missing, the compile or the run fails, or the
# bench prints no figure.
set -u
if [ $# -ne 2 ]; then
  echo "usage: bash benches/gatelevel.sh NETLIST OUTDIR" >&2
  exit 2
fi
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
netlist="$1"
out="$2"
models="${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"

. "$root/benches/clkgen_tb.sh"
need_clkgen_tb_tools gatelevel || exit 2
if [ -z "${PDK_ROOT:-}" ]; then
  echo "gatelevel: PDK_ROOT is not set, no check run" >&2
  exit 2
fi
for f in "$netlist" "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$root/tests/tb_th_clkgen.sv"; do
  if [ ! -s "$f" ]; then
    echo "gatelevel: missing or empty file $f, no check run" >&2
    exit 2
  fi
done
if ! grep -q '^module th_clkgen' "$netlist"; then
  echo "gatelevel: $netlist holds no module th_clkgen, no check run" >&2
  exit 2
fi

# shared compile, run and figure (benches/clkgen_tb.sh)
run_clkgen_tb tb_gl "$out" -DFUNCTIONAL '-DUNIT_DELAY=#1' \
  -Ptb_th_clkgen.TSAMPLE=3.0 -Ptb_th_clkgen.TOUT=2.0 -Ptb_th_clkgen.TASYNC=2.5 \
  -s tb_th_clkgen \
  "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$netlist" "$root/tests/tb_th_clkgen.sv"
exit $?
