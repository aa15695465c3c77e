# strongarm

The first comparator drove its NAND SR latch straight from the latch outputs and repeated its last decision for inputs up to 5 mV of the other sign. The input load of a NAND gate depends on the state of its other input, so the side that had just won carried the lighter load and won again. A strong tail (w=4u) made it worse by collapsing both input drains within 50 ps, before the input difference had built up. Equal inverters now sit between the latch outputs and a NOR SR latch, and the tail was cut to w=1u l=0.26u. The unit bench then resolved every one of 16 decisions at +-1 mV.

The figures are from `benches/unit/sense_tb.sp` on the schematic.
