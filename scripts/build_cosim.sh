#!/usr/bin/env bash
# Sequencer library for d_cosim, built with Verilator through ngspice's vlnggen
set -euo pipefail
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/cosim"
vlnggen="${VLNGGEN:-/usr/local/share/ngspice/scripts/vlnggen}"

for tool in ngspice verilator g++; do
  command -v "$tool" >/dev/null || { echo "build_cosim: $tool not found" >&2; exit 1; }
done
[ -f "$vlnggen" ] || { echo "build_cosim: vlnggen script not found at $vlnggen" >&2; exit 1; }

rm -rf "$out"
mkdir -p "$out"
cd "$out"
# vlnggen names the library after the first *.v argument (the wrapper); Verilator reads the
# SystemVerilog sequencer beside it. Warnings stay on; the wrapper is the top module.
ngspice -b "$vlnggen" -- --top-module powdcg_seq_cosim -Wno-fatal \
  "$root/rtl/powdcg_seq.sv" "$root/rtl/powdcg_seq_cosim.v" > vlnggen.log 2>&1 || true
if [ ! -f powdcg_seq_cosim.so ]; then
  echo "build_cosim: no powdcg_seq_cosim.so was built; see $out/vlnggen.log" >&2
  tail -n 30 vlnggen.log >&2
  exit 1
fi
echo "build_cosim: $out/powdcg_seq_cosim.so"
