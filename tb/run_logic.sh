#!/bin/sh
# controller bench around the model and period bench (verilator, two-state), reset test (icarus, four-state)
# run from the project's root; prints failures and unknown_outputs
set -eu

out=${SIGNOFF_DIR:-build/logic}
parameters=tests/cases/model_tt
mkdir -p "$out"

env -u MAKEFLAGS -u MAKELEVEL make --no-print-directory -f model/model.mk MODEL_WORK="$out/search" \
    "$out/search/Vninob_search_tb" > "$out/verilator.log" 2>&1 \
    || { tail -20 "$out/verilator.log"; echo "error: verilator failed"; exit 1; }
"$out/search/Vninob_search_tb" +model_params=$parameters/model_params.txt \
    +dac_offsets=$parameters/dac_offsets.txt > "$out/search.log"

env -u MAKEFLAGS -u MAKELEVEL make --no-print-directory -f model/model.mk MODEL_WORK="$out/period" \
    "$out/period/Vninob_cal_period_tb" > "$out/verilator_period.log" 2>&1 \
    || { tail -20 "$out/verilator_period.log"; echo "error: verilator failed on the period bench"; exit 1; }
"$out/period/Vninob_cal_period_tb" > "$out/period.log"

iverilog -g2012 -o "$out/reset" tb/ninob_cal_reset_tb.sv rtl/ninob_cal.sv > "$out/iverilog.log" 2>&1 \
    || { cat "$out/iverilog.log"; echo "error: iverilog failed"; exit 1; }
vvp -n "$out/reset" > "$out/reset.log"

# a figure missing from either log means that its bench did not finish
grep '^failure at' "$out/search.log" | head -20 || true
for figure in failures code_distance restarts offsets_searched; do
    grep "^$figure = " "$out/search.log" || { echo "error: no $figure in $out/search.log"; exit 1; }
done
grep '^failure:' "$out/period.log" | head -20 || true
for figure in failures periods_checked; do
    grep "^$figure = " "$out/period.log" || { echo "error: no $figure in $out/period.log"; exit 1; }
done
for figure in unknown_outputs decisions; do
    grep "^$figure = " "$out/reset.log" || { echo "error: no $figure in $out/reset.log"; exit 1; }
done
