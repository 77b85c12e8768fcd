# Cell pin directions lost to a banner comment

## What was seen

With the blanking count cut from 16 to 8, `make logic` stopped in the
converter with "clkload0: input Y of sg13g2_inv_1 is not connected". The
clock tree of that run had a dummy load, `sg13g2_inv_1 clkload0`, whose
output is left open, and the converter treated the open `Y` as an input.

## Cause

`logic/gates_to_spice.py` read the kit's `sg13g2_stdcell.v` for the pin
directions and removed block comments before line comments. Every cell in
that file sits under a banner line of asterisks (`//*****`), whose second and
third characters open a block comment, and the first `*/` comes more than
3000 lines further down. Only 4 of the 84 modules were left, so every cell
before that point had no known directions. The first netlist had no open
output and did not show it.

## Fix

Both kinds of comment are now removed in one left-to-right pass, so a `//`
comment hides any `/*` inside it. A cell with an open pin and no Verilog model
is refused with its own message instead of being called an input. The test
cells carry the kit's banners and one trailing block comment, and the tests
fail on the old code.
