# sg13_lv stress at fast

The stress bench's first full run put 1.551 V across sg13_lv devices at fast (1.26 V, -40 °C), against the 1.32 V rating. We made six attempts on the cells and three on the main enable buffer. The first three were each run through the whole bench at tt, slow and fast:

- **Floating stack nodes.** The inner node of a stacked pull-down in ser42's latches, clkdiv's reset gates and the strongarm's precharge floated while the stack was off and was kicked past the supply by the next edge (1.49 V at tt, 1.55 V at fast). ser42 now uses transmission-gate latches, clkdiv takes its reset from an inverter on rst, and the strongarm has a ratioed SR latch with no precharged stack. The peak fell to 1.40 V (`doc/failures/stack_nodes.md`).
- **vdd ringing.** The vdd bond wire rang against the lane's few pF of device capacitance, 70 mV past the supply at fast, and every static gate saw it. 22 pF plain and 108 pF behind 2.5 ohm of decoupling, now in drv_ctrl, hold vdd within 1.254 to 1.276 V and took the static logic from 1.349 to 1.317 V (`doc/failures/vdd_ring.md`).
- **Data path bias step.** With drv_en falling, the 18 mA of the data path's bias left in one step and rang vdd 40 mV past the supply. Its pull-down is now a long, narrow device (w=1u, l=1u), so vbn_data falls over about 100 ns, and the drv_en-low case fell from 1.304 to 1.291 V.

After these, the lane case read 1.401 V at fast (xclkdiv.xquarter.xt2p, gate-drain), from the gate-drain kick of ordinary 1.2 V CMOS edges in clkdiv, ser42 and at the mux21 inputs.

## Measuring the kicks

A kick lasts a few picoseconds, so we measured the CMOS cells in a scratch deck of the lane with the lane case's stimulus, every block of the lane on transistors except the drawn output stage (35 stand-in switch pairs on ideal tails, 22 ohm loads), the 1 nH vdd bond wire and drv_ctrl's decoupling. It runs 60 ns from reset through drv_en rising and about 40 ns of PRBS7. The peak of every device and the extremes of every node against the local vdd were read as the stress bench reads them.

| Largest step | 50 ps | 2 ps | 1 ps |
|---|---|---|---|
| ser42, worst device | 1.374 V | 1.359 V | 1.359 V |
| clkdiv, worst device | 1.395 V | 1.351 V | 1.351 V |
| mux21, worst device | 1.354 V | 1.358 V | 1.358 V |

A 2 ps step is converged (1 ps moves no block's peak by more than 0.2 mV). The 50 ps step of the lane case reads clkdiv 44 mV and ser42 15 mV high, not low, so most of the gap between the lane case's 1.401 V and 1.351 V is the step. On the same device (xquarter.xt2p) the 2 ps deck gave 1.312 V. At 2 ps the tree before these attempts reached 1.359 V at fast, with nodes of ser42, clkdiv and the mux outputs up to 99 mV past vdd and 69 mV below vss.

## Sizing attempts

- **Weaker clock buffers alone.** Smaller local clocks and equal pass gates, with the data gates smaller too, raised the peak to 1.380 V, because the smaller gates drove lighter loads from unchanged input edges. An inverter at fan-out 4 still overshoots about 35 mV at fast (`doc/failures/kick_clock_buffers.md`).
- **Every gate loaded.** Minimum gates loaded to about eight times their input, and cross capacitors at the mux21 outputs, took the peak to 1.330 V, but div_tb at slow then gave 50 bit errors (`doc/failures/kick_gate_loads.md`).
- **Lighter loads and matched outputs.** Half of that load, delay-matched complementary outputs, input loads on d0 to d3, a stiffer reset supply in clkdiv, loads in the strongarm, and enable NAND gates without a series stack that take drv_en from en_main (`doc/failures/kick_timing.md`).

## Lane case step and the main enable

The lane case was then moved to a 20 ps step, which reads within 0.1 mV of 10 ps. At 20 ps its worst device was no longer in clkdiv but the main enable buffer of drv_ctrl, whose output en_main was kicked about 64 mV below vss as drv_en rose. Three buffer changes were tried and none was kept. The kick came from the drawn stage: en_main's and enb_main's buses ran side by side under the array with 31 fF between them, and enb_main falls as drv_en rises. The stage now has a vss shield between them and between the other control buses, and the CMOS case carries the extracted wiring of both nets (`doc/failures/enable_kick.md`).

## Where the row stands

Before the shields, the `signoff run` of a clean-clone `make test` (schematic blocks with the extracted stage) gave:

| Peak sg13_lv voltage | tt | slow | fast |
|---|---|---|---|
| lane PRBS7, 20 ps step | 1.294 V | 1.259 V | 1.325 V |
| CMOS cells, 4 ps step | 1.294 V | 1.257 V | 1.314 V |
| Every case | 1.294 V | 1.259 V | 1.325 V |

With the shields, `signoff sim signoff/kamrail.toml stress` at each corner on the same kind of netlist gave:

| Peak sg13_lv voltage | tt | slow | fast |
|---|---|---|---|
| lane PRBS7, 20 ps step | 1.307 V | 1.269 V | 1.312 V |
| CMOS cells, 4 ps step | 1.266 V | 1.219 V | 1.316 V |
| Every case | 1.307 V | 1.269 V | 1.316 V |

The row is met at every corner. With the shields alone the margin at fast was 4.4 mV (1.3156 V), set by the comparator's hold pmos in the CMOS case (xcompare.xhold_qp gate-source), with the comparator's output buffer next in the lane case at 1.312 V. With the comparator resized for mismatch (a preamplifier ahead of the latch, heavier latch and set loads) its highest device reads 1.303 V, and the clean-clone run of b84b1e2 gives 1.3075, 1.2699 and 1.3143 V at tt, slow and fast, 5.7 mV inside the limit at fast, on a ser42 output nmos (xser.xmob2.xn in the lane case, xser.xpeb2.xn in the CMOS case, drain-source). The main enable buffer now reads 1.278 V in the lane case and 1.284 V in the CMOS case. The aim of 20 mV past a rail is not met. At fast the post enables enb5 to enb9 reach 55 mV past vdd in the CMOS case, the comparator's outputs reach 51 mV past vdd in the lane case, and its qb node falls 55 mV below vss in the CMOS case.
