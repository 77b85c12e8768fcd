# Early-to-late margin of p2 at fast_cold

Once S4 and S5 moved onto p2e, the p2e drivers were made as large as the p2
drivers, and p2e's falling edge became as slow as p2's. The margin from p2e
to p2 then came to 0.29 ns at fast_cold (`clkgen`, schematic), under the
0.3 ns of the clock_gap row, while the delay stages that set it still had the
0.8 um length sized for the small p2e load.

The two stages that delay p2's fall are now 1 um long. At fast_cold the margin
is 0.48 ns and the smallest gap is 0.36 ns (p1e to p1). At tt they are 0.68 and
0.51 ns.
