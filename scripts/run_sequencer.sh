#!/usr/bin/env bash
# JURAM sequencer bench
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/sequencer}"
mkdir -p "$work"

echo "compiling tb/juram_seq_tb.sv with rtl/juram_seq.sv"
iverilog -g2012 -Wall -Wno-timescale -o "$work/juram_seq_tb.vvp" \
  "$root/tb/juram_seq_tb.sv" "$root/rtl/juram_seq.sv"

echo "running the bench"
timeout 300 vvp -n "$work/juram_seq_tb.vvp" | tee "$work/juram_seq_tb.log"

# fail the run when either figure is missing
for figure in failures reset_unknown_bits; do
  if ! grep -Eq "^$figure = [0-9]+$" "$work/juram_seq_tb.log"; then
    echo "the bench printed no $figure" >&2
    exit 1
  fi
done
