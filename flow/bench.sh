#!/bin/sh
set -eu

results=build/flow/results/ihp-sg13g2/jundac_logic/base
out=${SIGNOFF_DIR:-build/flow/bench}
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
python=build/venv/bin/python
mkdir -p "$out"

# layout, rebuilt only when a source has changed
make -s flow >&2

# each corner alone, with its own extraction
for corner in slow fast; do
  JUNDAC_CORNER=$corner JUNDAC_RESULTS=$results JUNDAC_SPEF="$out/6_final_$corner.spef" \
    openroad -exit -no_init -threads 2 flow/signoff.tcl > "$out/sta_$corner.log" 2>&1 \
    || { tail -n 20 "$out/sta_$corner.log" >&2; exit 1; }
done

# gate level
$python flow/cell_models.py "$models/sg13g2_stdcell.v" "$out/sg13g2_stdcell.v"
iverilog -g2012 -o "$out/gate.vvp" rtl/tb/logic_tb.sv "$results/6_final.v" \
  "$out/sg13g2_stdcell.v" "$models/sg13g2_udp.v" > "$out/gate_build.log" 2>&1 \
  || { cat "$out/gate_build.log" >&2; exit 1; }
vvp -n "$out/gate.vvp" > "$out/gate.log" 2>&1 || { tail -n 20 "$out/gate.log" >&2; exit 1; }

$python -m measure.posts.flow --results $results \
  --reports build/flow/reports/ihp-sg13g2/jundac_logic/base \
  --logs build/flow/logs/ihp-sg13g2/jundac_logic/base --timed "$out"
