# Mux headroom

The first mux21 had 16 um clock and data devices and gave 0.55 V of swing at typical, with 1.69 mA of its 2 mA tail. Its output low level sits only about 0.6 V above ground, and the data, clock and tail devices must all fit below it, so the tail was pushed near the linear region at 0.21 V. The clock and data devices are now 48 um, so both work in triode with about 0.1 V across each when on, and the tail node sits at 0.37 V typical and 0.28 V slow. The load was raised to about 350 ohm so the swing stays above 0.55 V with bcs resistors. The swing is now 0.63 V fast, 0.67 V typical and 0.69 V slow.

The figures are from `benches/unit/cml_tb.sp` on the schematic.
