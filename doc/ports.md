# Block ports and conventions

Every leaf block is one `.subckt` in `circuits/NAME.sp`, named as the block, with its ports in the order below. Helper subcircuits inside a file carry the block's name as a prefix (`drv_slice`). The level above, `circuits/tx_lane.sp`, only instantiates leaves.

## Supplies and levels

| Net | Value | Note |
|---|---|---|
| vdd | 1.2 V within 5% | every block but the driver output stage |
| vhv | 4.0 V within 5% | drv output stage, VB divider, C2 level shifter, txpad ESD rail |
| vss | 0 V | substrate of every device |

vhv may come up first, with vdd absent, and must then rise over 2 us or longer. A faster ramp is outside the device ratings, and a 20 ns ramp took the bias replica's cascode to 3.99 V at tt. While vhv is up, vdd must fall over 1 us or longer, with drv_en taken low first, because a 100 ns fall takes the switching pair's gate-drain above 1.32 V.

- Logic inputs (drv_en, post_en, c2, code, rst, chop, half) are CMOS levels of the vdd domain. code comes straight from the logic's flip-flops, with edges of about 30 ps, and the others are static or slow. rst must fall over 1 ns or longer: a faster fall that comes close to a falling edge of clk400c can take the slave pass gates of clkdiv's divide-by-two toggle above the 1.32 V rating at fast.
- A logical 1 is the p side high, in every block and at the modulator (v(modp) - v(modn) > 0).
- CML levels swing from vdd down by at least 0.55 V single-ended.
- The bench clock is differential CML, 0.8 V to 1.2 V on each side, through 50 ohm a side with 60 ps 20-80% edges. Its period is 2/bitrate and its p-side high time is (0.5 + duty_error) of the period.

## Bias convention

A `vbn_*` net is the gate voltage of a diode-connected `sg13_lv_nmos w=2u l=0.5u` carrying 50 uA (about 0.56 V at typical). A tail of current I uses I/50 uA of those units in parallel at L = 0.5 um, so the bias block sets every tail current and no block needs its own reference. The bias block takes 100 uA into `iref` from the chip reference. vbn_drv is the exception: it is the gate voltage at which a unit carries 50 uA at the driver slice's own tail voltage, found by a replica of the slice, because the slice tails sit well below the diode's drain voltage (0.23 V at slow).

| Net | Consumers | Gated |
|---|---|---|
| vbn_clk | dcc_adjust, clkbuf, clkdiv | never: on from power-up |
| vbn_data | mux21 (both), predrv (both) | by drv_en |
| vbn_drv | drv tails | by drv_en |
| vb | drv cascode gate bias, through R2 | never; from vhv alone |

## Ports

| Block | Ports in order |
|---|---|
| ser42 | d0 d1 d2 d3 clk200 clk400 me meb mo mob pe peb po pob vdd vss |
| mux21 | dep den dop don clkp clkn outp outn vbn vdd vss |
| predrv | inp inn outp outn vbn vdd vss |
| drv_ctrl | drv_en pen0 pen1 pen2 pen3 pen4 pen5 pen6 pen7 pen8 pen9 c2b0 c2b1 c2b2 en_main enb_main en0 ... en9 enb0 ... enb9 sw0 sw1 sw2 vb vgp vgn vdd vhv vss |
| drv_stage | inmp inmn inpp inpn en_main enb_main en0 ... en9 enb0 ... enb9 sw0 sw1 sw2 vbn vb vgp vgn outp outn vhv vss |
| txpad | pad core vhv vss |
| dcc_adjust | inp inn outp outn code0 code1 code2 code3 code4 code5 vbn vdd vss |
| clkbuf | inp inn outp outn vbn vdd vss |
| clkdiv | clkp clkn rst clk400c clk200 clk100 vbn vdd vss |
| duty_sense | clkp clkn chop half avgp avgn vdd vss |
| strongarm | inp inn clk q vdd vss |
| bias | iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv vss |

## Timing

- The mux passes dE (dep/den) while clkp is high and dO while it is low. The high phase is the even UI.
- clkdiv gives clk400c in phase with clkp. While rst is high, clk200 and clk100 are low. After rst falls, clk200 toggles on every rising edge of clk400c and clk100 on every rising edge of clk200, so the first clk400c edge after reset raises both.
- The word's bits leave in the order word[0] to word[7]: the low nibble goes first, and d0 is the earliest bit of a nibble. The line therefore carries d0, d1, d2, d3 of each clk200 cycle, with d0 and d2 in even UIs.
- ser42 takes d[3:0] from flip-flops launched on the rising edge of clk200. me carries d0 then d2 and is stable through each clkp high phase, mo carries d1 then d3 and is stable through each low phase. pe carries the bit of the preceding odd UI through each high phase, po the bit of the preceding even UI through each low phase, so the post tap sees the main stream one UI later.
- The post tap subtracts: drv_stage wires the post slices crossed, and its inputs keep the convention that the p side high is a 1.
- post_en is a thermometer code: FFE code k enables pen0 to pen(k-1).

## Loads and parasitics

- Every transistor carries explicit as, ad, ps and pd.
- A block carries the estimated wire load of its own long nets and of its output nets up to the next block, as plain capacitors named `cw_*` with the length assumed in a comment (0.2 fF/um on Metal2 to Metal4). drv_stage is drawn and carries none: its wiring comes from its extraction, and the run from its output pins to the pads is txpad's `cw`.
- Resistors are rppd or rhigh and capacitors cap_cmim, except wire and pad parasitics.
