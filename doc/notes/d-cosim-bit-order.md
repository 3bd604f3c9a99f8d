# d_cosim bit order

## Seen

In the first ngspice run of `sequencer_logic` alone, HOLD_A, HOLD_B and HALF went high at 0.2 ns and never moved again, while the other four outputs stayed low through the reset release and 250 ns of clock.

## Cause

d_cosim with Icarus maps the first node of an instance's bracket list to the top bit of the Verilog vector. The lists had been written from bit 0 up, so the sequencer saw CLK on RST_N and RST_N on CLK, and its outputs came out in reverse order. With the clock on RST_N the sequencer was reset on every low half of CLK. What came out was its reset state, reversed.

## Fix

Both lists in spice/logic.sp now run from the top bit down: `[rst_n_d clk_d]` for `in[1:0] = {RST_N, CLK}`, and `half_d` first for `out[6:0]`. The same run then showed the phase table, with half A integrating in the first period after the synchronised release.

## Run

ngspice on a deck holding only `sequencer_logic` with the tt models and the kit's standard-cell netlist, CLK at 40 MHz and RST_N released at 60 ns, after `make rtl`.
