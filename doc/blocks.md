# Block figures

Each block was designed against its own unit testbench in `benches/unit/`, with its next stage (or a stated estimate of it) as load. Every figure here is from the schematic, from that bench at the corner named (tt, slow and fast as in the locked corners). `make blocks CORNER=slow` runs the benches again at a corner and leaves the logs in `build/unit/`. These runs carry no mismatch.

## Driver (drv, txpad)

The unit slice has an sg13_lv switching pair (w=20u l=0.13u ng=4) under an sg13_hv cascode (w=30u l=0.45u ng=6) and an lv tail of 35 bias units, 1.75 mA nominal. Each cascode gate line VG is held at DC by R1 = 175 kohm from the drain and R2 = 24 kohm from vb, so it follows 0.12 of the drain swing. At high frequency the C2 bank (binary units of 50 fF with hv NMOS switches) and the cascode Cgd face 6.9 pF of cap_cmim to vss, which gives the same ratio, so VG tracks the drain at all frequencies. This is the drain-gate feedback of "A 5 VPP Differential Output Swing MZI Driver Amplifier in 65 nm CMOS for Optoelectronic Applications" (Section III), with the divider compensated. The level shifter drives the C2 switch gates between a threshold under vb and vhv. An hv pull-down takes VG to about 1.4 V when vdd is absent. The default C2 code is 4.

| Figure (drv_tb: pads, bond wires, 45 ohm to vhv with 150 fF, no trace) | tt | slow | fast |
|---|---|---|---|
| Low-frequency swing, FFE off | 1.85 Vppd | 1.80 Vppd | 1.84 Vppd |
| De-emphasis at codes 0 / 1 / 5 / 10 (dB) | -0.004 / 0.69 / 3.49 / 7.30 | -0.007 / 0.68 / 3.46 / 7.24 | -0.004 / 0.69 / 3.50 / 7.32 |
| vhv current at FFE 0 / 10 | 41.2 / 57.7 mA | 38.3 / 53.7 mA | 43.1 / 60.4 mA |
| Peak lv terminal voltage over the pattern, FFE 10 | 1.14 V (C2 0 and 7) | 1.05 V (C2 0) | 1.22 V (C2 0 to 5) |
| Peak hv terminal voltage over the pattern, FFE 10 | 3.09 V (C2 0 and 7) | 3.01 V (C2 0) | 3.18 V (C2 0 to 4) |

The tails run about 6% low at typical because their drains sit at 0.38 V against the mirror's 0.56 V. The stress figures cover the probed devices (main slice 0, post slices 0 and 9, two C2 units a side, two of the three level shifters). The stress bench that probes every device at every corner is not built yet.

txpad holds diodevdd_2kv and diodevss_2kv at m=5 (216 fF at 3.25 V, ac run at tt), 80 fF of pad capacitance and 0.3 ohm of top metal.

## CML mux and predriver (mux21, predrv)

| Figure (cml_tb: 0.8 Gb/s CMOS data, 400 MHz clock, predrv m=25 into 25 stand-in switch pairs) | tt | slow | fast |
|---|---|---|---|
| mux21 swing, single-ended | 0.67 V | 0.69 V | 0.63 V |
| predrv swing, single-ended | 0.61 V | 0.63 V | 0.57 V |
| 20-80% rise / fall at the switch gates | 112 / 120 ps | 126 / 138 ps | 103 / 113 ps |
| Clock crossing to predrv output crossing | 172 ps | 190 ps | 161 ps |
| mux21 / predrv m=25 supply current | 1.87 / 10.5 mA | 1.75 / 9.85 mA | 1.95 / 11.0 mA |

The predriver cell is instanced with m=25 and m=10. ngspice replaces a device m inside a cell that is itself instanced with m, so the predriver and mux hold no device m and are drawn with fingers.

## Clock path (dcc_adjust, clkbuf)

dcc_adjust slows the clock edges on purpose (800 ohm rppd with 384 fF cap_cmim, about 350 ps) and shifts their crossing with a 64-cell current DAC, then restores them to CML. Two thirds of each DAC cell's current comes through an rppd from vdd, so the DAC current follows the resistor corner and the range holds across corners.

| Figure (clk_tb: all 64 codes in one transient, real mux21 x2, duty_sense and clkdiv as loads) | tt | slow | fast |
|---|---|---|---|
| Trim range from code 32 | -12.47 / +12.03% | -13.02 / +12.57% | -12.46 / +11.99% |
| Mean step (smallest to largest) | 0.389% (0.360 to 0.461) | 0.406% (0.384 to 0.471) | 0.388% (0.348 to 0.487) |
| Monotonic | yes | yes | yes |
| Output duty at code 32, 50% input | 49.99% | 49.99% | 49.99% |
| Output duty at code 32, 58% / 42% input | 58.52 / 41.48% | 58.91 / 41.09% | 58.26 / 41.73% |
| dcc_adjust / clkbuf supply current | 1.37 / 4.59 mA | 1.26 / 4.20 mA | 1.46 / 4.83 mA |
| clkbuf swing, each side | 0.65 V | 0.66 V | 0.61 V |

## Divider and serializer (clkdiv, ser42)

| Figure (div_tb: CML clock, kit flip-flops on clk200, 317 bits checked, real mux21 load) | tt | slow | fast |
|---|---|---|---|
| clkp to clk400c / clk400c to clk200 | 218 / 345 ps | 271 / 484 ps | 183 / 249 ps |
| Worst distance of an output transition from its selected phase | 486 ps | 444 ps | 377 ps |
| Bit errors | 0 | 0 | 0 |
| clkdiv / ser42 supply current | 0.29 / 0.12 mA | 0.26 / 0.11 mA | 0.31 / 0.13 mA |

ser42 assumes that clk200 at ser42 lags clk200 at the launching flip-flops by no more than about 80 ps at fast, which is its smallest internal hold margin (87 ps). ser42 has no reset, so its outputs are unknown until the first nibbles have passed.

## Bias, duty sensor and comparator (bias, duty_sense, strongarm)

| Figure (bias_tb, sense_tb) | tt | slow | fast |
|---|---|---|---|
| Bias unit reference (diode at 50 uA) | 0.564 V | 0.621 V | 0.515 V |
| vbn_drv minus the unit reference, settled | -1.8 mV | -13 mV | +6.0 mV |
| vbn_drv within 2 mV after drv_en rises | 252 ns | 297 ns | 200 ns |
| vb | 1.80 V | 1.71 V | 1.89 V |
| Bias current, iref included | 0.47 mA | 0.43 mA | 0.52 mA |
| Sensor avgp - avgn at 45 / 55% duty | -58.1 / +58.2 mV | -55.0 / +55.3 mV | -59.3 / +59.4 mV |
| Sampled ripple at 50% | 0.107 mV | 0.089 mV | 0.129 mV |
| Half step | 1.63 mV | 1.56 mV | 1.73 mV |
| Comparator decisions at +-1 mV | 16 of 16 | 16 of 16 | 16 of 16 |

vbn_drv comes within 13 mV of its value about 14 ns after drv_en rises and within 2 mV after about 250 ns, so the sequencer's bias settle wait must be at least 300 ns. The sensor's two sections are 40 ns each, because 30 ns sections left 0.13 mV of ripple. Two figures miss the plan: the half step is 0.37 LSB rather than 0.5 LSB, and the ripple at fast is 0.129 mV against 0.1 mV. Both matter to the DCC training, which is not built yet.
