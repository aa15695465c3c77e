# DCC code kick

The loop moves the trim code one step a clk200 cycle while it trains, and no case of the stress bench moved the code while it read device voltages. The lane takes the code from tie cells at the trained value, and the CMOS case holds it at 0. The code-step case, with kit flip-flops on clk200 launching the code into dcc_adjust, read 1.3766 V at fast on the nmos of bit 0's code inverter (xdcc.xbit0.xinv_n, drain-source), against the 1.32 V rating, and 1.318 V at tt in the runs of its step record (`doc/stress.md`). `signoff sim signoff/kamrail.toml stress --corner fast` on commit e9740ff failed row lv_stress with it (margin -56.6 mV). Ten of the twelve devices of the code inverters read above 1.32 V at fast, and the nmos of bits 4 and 5 read 1.3200 and 1.2998 V.

## Cause

Each bit's inverter (sg13_lv_nmos 0.5u/0.13u, sg13_lv_pmos 1u/0.13u) drove only the switch gates of its own cells, a single 0.5u/0.13u gate in bit 0. A flop switches code in about 30 ps into the few femtofarads of the inverter and switch gates, and that edge couples through the inverter's gate-drain capacitance onto codeb before the inverter answers. codeb was kicked above vdd when code rose and below vss when it fell. The flop's own output, as lightly loaded, overshot vdd as well. In bit 5 the minimum inverter drives the gates of 32 switches, so it could not hold codeb while code fell and the switches' common source dropped.

We probed the case's deck at fast with a 2 ps step on the schematic cells, saving code, codeb and the switches' common source of each bit, once on the bit cell of commit e9740ff and once on each of the two changes below. The table gives how far each node went past the local rails.

| Bit cell | code above vdd | codeb above vdd | codeb below vss |
|---|---|---|---|
| as it was, bit 0 | 62.5 mV | 117.0 mV | 108.2 mV |
| as it was, bit 5 | 22.2 mV | 40.7 mV | 84.8 mV |
| 20 fF on code and codeb, bit 0 | 27.4 mV | 18.8 mV | 16.6 mV |
| 20 fF on code and codeb, bit 5 | 14.1 mV | 19.0 mV | 53.3 mV |
| 20 fF and the scaled inverter, bit 0 | 27.3 mV | 18.8 mV | 16.7 mV |
| 20 fF and the scaled inverter, bit 5 | 12.5 mV | 13.5 mV | 18.5 mV |

## Fix

Each bit now carries a 20 fF cap_cmim (3.65 by 3.65 um) on code and another on codeb, and its inverter has one unit for every four switches from bit 3 up (2, 4 and 8 units in bits 3, 4 and 5). The capacitors load the flop and the inverter so that the coupled edge moves each node by a few tens of millivolts. The wider inverters hold bit 5's codeb, where the capacitors alone left it 53 mV below vss. The switches, the cells, the ramp and sharpening stages and the DAC loop are unchanged.

`signoff sim signoff/kamrail.toml stress` at each corner on commit b1ad81a gives dcc_adjust's worst device in the code-step case 1.226 V at tt, 1.169 V at slow and 1.287 V at fast (xbit0.xinv_n gate-source, the flop's 27 mV overshoot on code). The case's worst devices are now the mux data gates and clkdiv, 1.306 V at tt and 1.305 V at fast, which read the same before the change. Every other case moved by 0.01 mV at most, and the lv row stands at 1.3143 V at fast as before. clk_tb at tt on the schematic gave the trim range as -12.64 / +12.19% and the mean step as 0.394%, against -12.65 / +12.20% and 0.394% on the earlier bit cell in the same bench.

The added capacitors take mismatch numbers of their own, so in a mismatch run every device behind them draws other numbers on the same seeds. The clean-clone CI run of 5a5b711 gave sigma_z 1.51 LSB against 1.30 LSB before, and the ten dcc samples 2.0 to 14.8 ps against 0.4 to 14.4 ps. `signoff sim signoff/kamrail.toml mismatch --corner slow` on the schematic of that tree with the two loads of each bit as ideal capacitors, which draw nothing, gave sigma_z 1.304 LSB, so the change is another draw and not the circuit. The lane, which draws nothing, moved by up to 1.0 ps of even/odd, and its PRBS fit less the model at fast and -8% went from +5.5 to +5.8 ps.

The case does not cover wire on the code nets, which only slows the edges. A part whose code comes through a buffer stronger than the kit's sg13g2_dfrbp_1 has not been run.
