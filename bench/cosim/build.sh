#!/bin/sh
# compiles larvet_ctrl alone as the root, because d_cosim takes the first root module's ports
set -e
root=$(cd "$(dirname "$0")/../.." && pwd)
mkdir -p "$root/build/rtl"
iverilog -g2012 -Wall -s larvet_ctrl -o "$root/build/rtl/larvet_ctrl.vvp" "$root"/rtl/*.sv
echo "$root/build/rtl/larvet_ctrl.vvp"
