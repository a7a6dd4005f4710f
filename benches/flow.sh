#!/usr/bin/env bash
# flow: hardens th_clkgen through the stock OpenROAD-flow-scripts flow on sky130hd
# (flow/config.mk) in the run folder ($SIGNOFF_DIR, or build/flow/run), then prints its figures:
# setup and hold slack at the slow and the fast corner, DRC violations, cell count and area,
# and the gate-level failures of the synthesised and the final netlist. The steps and the
# parsing are in benches/flow.py; it exits non-zero when any step, file or report is missing
# or cannot be read.
set -u
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
if ! command -v python3 >/dev/null 2>&1; then
  echo "flow: python3 not found on PATH, no check run" >&2
  exit 2
fi
exec python3 "$root/benches/flow.py" "$@"
