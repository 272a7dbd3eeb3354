#!/bin/sh
# compiles the warm-start harness as the only root, because d_cosim takes the first root module's ports
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/rtl"
iverilog -g2012 -Wall -s larvet_ctrl_warm -Plarvet_ctrl_warm.MODE=8 -Plarvet_ctrl_warm.HDR=10 -Plarvet_ctrl_warm.C=12 \
    -Plarvet_ctrl_warm.TRIM=2 -Plarvet_ctrl_warm.FINE=64 -Plarvet_ctrl_warm.KP=338 -Plarvet_ctrl_warm.KI=2048 \
    -o "$root/build/rtl/larvet_ctrl_warm.vvp" "$root"/rtl/*.sv "$root/bench/cosim/larvet_ctrl_warm.sv"
echo "$root/build/rtl/larvet_ctrl_warm.vvp"
