#!/usr/bin/env bash
# Sequencer in the kit's standard cells, proved equal to the RTL, as a SPICE subcircuit
set -euo pipefail
# yosys-abc hangs where TERM is unset or dumb and TMPDIR is long: keep TMPDIR short
export TMPDIR=/tmp
root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
out="$root/build/seq"
pdk="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell"
lib="$pdk/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
kit_spice="$pdk/spice/sg13g2_stdcell.spice"
for file in "$lib" "$kit_spice"; do
  [ -f "$file" ] || { echo "synth_seq: $file not found" >&2; exit 1; }
done
command -v yosys >/dev/null || { echo "synth_seq: yosys not found" >&2; exit 1; }

mkdir -p "$out"
rm -f "$out"/powdcg_seq_cells.{v,json,spice} "$out"/powdcg_seq_start79.spice "$out"/{synth,equiv}.log \
  "$out"/stat.txt
# cells kept out of synthesis: clock gates, the bus keeper, and the x2 flip-flop the x1 serves
dont_use="-dont_use sg13g2_lgcp_1 -dont_use sg13g2_slgcp_1 -dont_use sg13g2_sighold -dont_use sg13g2_dfrbp_2"

yosys -q -l "$out/synth.log" -p "
  read_liberty -lib $lib
  read_slang $root/rtl/powdcg_seq.sv
  hierarchy -check -top powdcg_seq
  synth -top powdcg_seq -flatten
  # The kit has no flip-flop with an asynchronous set, so the count bits that reset to 1 are
  # stored inverted. We keep the count's own nets, which the equivalence proof pairs.
  setattr -set keep 1 w:count
  dfflibmap -liberty $lib $dont_use
  abc -liberty $lib $dont_use
  opt_clean -purge
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
  splitnets -ports
  opt_clean -purge
  tee -q -o $out/stat.txt stat -liberty $lib
  check -assert
  write_verilog -noattr $out/powdcg_seq_cells.v
  write_json $out/powdcg_seq_cells.json
"

# Equivalence of the mapped netlist with the RTL: the flip-flops keep their names (count[k] once the
# RTL's vectors are split), so equiv_make pairs the states and the proof is inductive.
yosys -q -l "$out/equiv.log" -p "
  read_slang $root/rtl/powdcg_seq.sv
  hierarchy -top powdcg_seq
  proc; opt_clean
  splitnets
  rename powdcg_seq gold
  design -stash gold
  read_liberty -ignore_miss_func $lib
  read_verilog $out/powdcg_seq_cells.v
  hierarchy -top powdcg_seq
  flatten; opt_clean
  rename powdcg_seq gate
  design -stash gate
  design -copy-from gold -as gold gold
  design -copy-from gate -as gate gate
  equiv_make gold gate equiv
  hierarchy -top equiv
  async2sync
  equiv_simple -seq 5
  equiv_induct -seq 5
  equiv_status -assert
"

python3 "$root/scripts/seq_cells_spice.py" "$out/powdcg_seq_cells.json" "$kit_spice" \
  "$out/powdcg_seq_cells.spice" powdcg_seq_cells
echo "synth_seq: $(grep -c '^X' "$out/powdcg_seq_cells.spice") cells, proved equal to the RTL -> $out/powdcg_seq_cells.spice"
