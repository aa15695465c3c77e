# Driver (drv)

## Cascode gate followed the output

The first driver netlist had R1 and R2 on each cascode gate line and nothing else to ground there. At typical with FFE off, the 8th bit of a run read 1.73 Vppd at the modulator and code 0 read -0.83 dB, because every transition was followed by a 20 ns settling tail. The gate line VG moved almost one for one with its output, since the Cgd of 35 hv cascodes and the C2 bank (about 0.9 pF together) faced only about 0.1 pF to ground. On every falling edge VG dropped by 0.8 V, the lv drain of the arm turning on fell to 0.3 V, the tail node fell with it and the tail current dropped by a quarter until VG recovered through R1 and R2. We added 6.9 pF of cap_cmim from each VG to vss, so that the fast division from drain to VG (about 0.12) matches R2/(R1+R2), and raised the C2 unit to 50 fF so that the 3-bit code trims that ratio by a useful amount. Code 0 now reads -0.004 dB and the swing is 1.85 Vppd at typical.

## LV gate-drain overstress with vdd absent

With vdd at 0 V and vhv present, the operating point gave 1.61 V (typical) and 1.73 V (fast) from the lv drain to the lv gate. The lv gates sit at 0 V, and the lv drains float up to VG less an hv threshold. With vb proportional to vhv, VG at idle is about 2.2 V at the fast corner, which is too high for this state. A lower vb cannot be used because the cascode in the slow corner needs VG near 1.9 V while it conducts. We added a flag node (nvdd), pulled up to vb by rhigh and held low by an hv NMOS gated by vdd. When vdd is absent, the flag turns on an hv NMOS in series with a 45k rhigh (R3) on each VG line, and VG drops to 1.3 to 1.4 V. The lv drains then settle at 0.89 to 1.0 V over the three corners, and the cascode drain-source stays at 3.2 V or less.

The figures are from `benches/unit/drv_tb.sp` on the schematic, transient and operating point.
