# strongarm

The first comparator drove its NAND SR latch straight from the latch outputs and repeated its last decision for inputs up to 5 mV of the other sign. The input load of a NAND gate depends on the state of its other input, so the side that had just won carried the lighter load and won again. A strong tail (w=4u) made it worse by collapsing both input drains within 50 ps, before the input difference had built up. Equal inverters now sit between the latch outputs and a NOR SR latch, and the tail was cut to w=1u l=0.26u. The unit bench then resolved every one of 16 decisions at +-1 mV.

The figures are from `benches/unit/sense_tb.sp` on the schematic.

## Offset behind the chop swap

The dcc bench's time-outs under mismatch (`doc/failures/dcc_mismatch_timeout.md`) come from the offset behind the chop swap, and the comparator held most of it. We measured it with a scratch Monte Carlo deck at slow (kit mismatch libraries, mos_ss_mismatch with res_wcs_mismatch and cap_wcs_mismatch, fixed seeds 1 to 20 or 30). The comparator's inputs were driven through the sensor's last section by a slow differential ramp, once in each polarity, and the offset is half the difference of the two trip points. Switching a device's mismatch off (mm_ok=0) gave the share of each group.

| Comparator at slow | Offset sigma at its input |
|---|---|
| 4u/0.26u input pair and 2u/0.13u latch, every device | 11.3 mV |
| input pair alone | 5.3 mV |
| every device except the input pair | 11.1 mV |

The latch nmos, at 0.26 um2 each, reach the input almost undivided, because the weak tail gives the input pair little gain before the latch takes over.

## Larger clocked input pair

We first enlarged the clocked devices alone. A 16u/1u input pair with a 8u/0.5u latch nmos and a 4u/0.5u latch pmos gave 3.8 mV at slow over 20 seeds, and its latch nmos alone still 2.4 mV. A 32u/0.5u pair gave 4.7 mV, worse than the longer pair of the same area. In sense_tb at fast, however, the 16 um2 pair kicked the sensor's last section by 180 mV in common mode each time the tail switched, and its differential part left 10 mV of sampled ripple against 0.1 mV. At slow half of the 16 decisions at +-1 mV went the wrong way.

We then put a static preamplifier (16u/1u pair, 60 uA from a local resistor-fed diode, 7.4k rppd loads) ahead of a StrongARM with a 4u/0.5u input pair and a 4u/0.5u latch nmos, so that the clocked pair kicks only the preamplifier outputs.

## Preamplifier outputs without load

The first preamplifier had no capacitors at its outputs. The clocked pair's kick at those outputs reached the sensor through the preamplifier's gate-drain capacitance, and sense_tb at slow read 0.109 mV of sampled ripple and settled a one-LSB step in 50.3 ns, because the preamplifier's gates added to the last section. We gave each output 54 fF and cut the sensor's last capacitor from 0.6 to 0.54 pF. The same bench then gave 0.057 mV and 49.0 ns at slow and 0.088 mV and 33.7 ns at fast.

## Latch outputs past vdd with the larger latch

The preamplifier's first StrongARM had a 4u/0.5u latch nmos, a 2u/0.5u latch pmos and 4 fF on each latch output. The stress bench at fast then read 1.359 V gate-source on the output inverter's nmos (lane case) and 1.351 V on its pmos (CMOS case), against 1.312 and 1.316 V for the earlier comparator. When one output is precharged from low, the gate-channel capacitance of the other side's latch nmos, now eight times larger, couples that edge into the held output. A scratch deck of the comparator alone at fast with an ideal supply and +-2 mV inputs gave these peaks:

| Latch nmos, latch pmos, latch output load, set load | Latch output above vdd | qb below vss |
|---|---|---|
| 2u/0.13u, 2u/0.13u, 4 fF, 10 fF (earlier comparator) | 52 mV | 39 mV |
| 4u/0.5u, 2u/0.5u, 4 fF, 10 fF | 94 mV | 7 mV |
| 4u/0.5u, 2u/0.13u, 40 fF, 10 fF | 53 mV | 30 mV |
| 2u/0.5u, 2u/0.13u, 40 fF, 20 fF | 36 mV | 25 mV |

We kept the last row and raised the preamplifier's loads to 11k to win back the offset that the narrower latch nmos gives up.

## Kick through the preamplifier into the comparator deck

The characterisation's comparator deck drives the comparator from 2k and 0.25 pF on each input and requires the inputs within 2% of its 0.1 mV staircase step when each decision starts. With the 4u/0.5u clocked pair and 54 fF at the preamplifier outputs the model bench at tt stopped with "the comparator inputs did not settle to the staircase before a decision". The error was 2.3 to 4.1 uV and changed sign with the decision, so it was the latch's kick at the preamplifier outputs returning through the pair's gate-drain capacitance. In a copy of that deck over the whole staircase:

| Change | tt | slow | fast |
|---|---|---|---|
| As above | 4.1 uV | | |
| Clocked pair 2u/0.5u, 20 fF at the preamplifier outputs | 1.5 uV | 2.9 uV | |
| Second row with an 8u/2u preamplifier pair | | 2.1 uV | |
| Second row without the capacitors at the preamplifier outputs | | 2.0 uV | |
| Second row with 5 fF from each input to the opposite preamplifier output | | 1.1 uV | |
| Second row with 10 fF there | | 1.5 uV (opposite sign) | |
| Second row with 7 fF there (now) | 0.39 uV | 0.33 uV | 0.43 uV |
| Earlier comparator without preamplifier | | 0.43 uV | |

The comparator now has the 2u/0.5u clocked pair, 20 fF at the preamplifier outputs and 7 fF cap_cmim from each input to the opposite preamplifier output, which cancels most of the pair's gate-drain capacitance.
