#!/usr/bin/env bash
# Sequencer logic bench in Icarus, on the kit's cell models and the model's blocks
set -euo pipefail
cd "$(dirname "$0")/../.."
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
out="${SIGNOFF_DIR:-build/logic_bench}"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$out"

# FUNCTIONAL picks the cells' models without specify blocks; UNIT_DELAY is the flops'
# delay, and no kit flop is used here
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s tb_tcam_seq -o "$out/tb_tcam_seq.vvp" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" rtl/tcam_seq.sv model/tcam16x8.sv \
    benches/logic/tb_tcam_seq.sv
vvp -n "$out/tb_tcam_seq.vvp" | tee "$out/logic.log"

for figure in failures unknown_outputs; do
    grep -q "^$figure = [0-9]*$" "$out/logic.log" || { echo "no $figure from the bench"; exit 1; }
done
