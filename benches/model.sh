#!/usr/bin/env bash
# model: the real-number model rtl/th_model.sv against the transistors of th_core, at the run's
# corner (signoff command bench; python/model_bench.py does the work, in $SIGNOFF_DIR).
# It runs, one ngspice run after the other, each one thread: the block benches that give the
# model's parameters (ac, loop, boost, noise, benches/model_switch.sp, benches/model_slew.sp
# three times), the transistor settle of th_core for the 0.8 V and the 50 mV step
# (benches/model_settle.sp), then the model in Icarus Verilog (tests/tb_th_model.sv) with the
# same stimulus and its long records. Prints name = value figures: settle_err_pct,
# settle_err_050mv_pct, gap_800mv_band, gap_050mv_band, the settle times, the long records'
# model_sfdr_*_db and model_snr_*_db, and every parameter (par_*). The long records' SNR checks
# the model's noise code against the noise bench (the noise is the noise bench's), and their SFDR
# is noise-limited (the model's only static nonlinearity, the gain's fall with the swing, is far
# under the noise); neither is a figure of the circuit.
# Exits non-zero when a tool is missing or any simulation, fit or measurement fails.
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
for tool in ngspice iverilog vvp python3; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "model: $tool not found on PATH, no check run" >&2
    exit 2
  fi
done
if [ -z "${SIGNOFF_DIR:-}" ] || [ -z "${SIGNOFF_HEADER:-}" ] || [ -z "${SIGNOFF_NETLIST:-}" ]; then
  echo "model: run by signoff as a command bench (SIGNOFF_DIR, _HEADER, _NETLIST unset)" >&2
  exit 2
fi
exec python3 "$root/python/model_bench.py"
