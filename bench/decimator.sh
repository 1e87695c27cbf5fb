#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

folder=${SIGNOFF_DIR:-build/decimator}
mkdir -p "$folder"

# BUILD
# The model and the RTL carry no timescale of their own and take the testbench's.
iverilog -g2012 -Wall -Wno-timescale -I model/ideal -I model -o "$folder/tb_decimator.vvp" \
    bench/decimator/tb_decimator.sv model/pinsig_model.sv rtl/sinc3_decimator.sv

# RUN
vvp -n "$folder/tb_decimator.vvp" | tee "$folder/tb_decimator.log"

# FIGURES
for figure in failures words_checked unknown_outputs; do
    if ! grep -Eq "^$figure = [0-9]+$" "$folder/tb_decimator.log"; then
        echo "the testbench printed no $figure" >&2
        exit 1
    fi
done
