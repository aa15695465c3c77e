# sg13_lv stress at fast

The stress bench's first full run put 1.551 V across sg13_lv devices at fast (1.26 V, -40 °C), against the 1.32 V rating. We made three attempts, each run through the whole bench at tt, slow and fast.

- **Floating stack nodes.** The inner node of a stacked pull-down in ser42's latches, clkdiv's reset gates and the strongarm's precharge floated while the stack was off and was kicked past the supply by the next edge (1.49 V at tt, 1.55 V at fast). ser42 now uses transmission-gate latches, clkdiv takes its reset from an inverter on rst, and the strongarm has a ratioed SR latch with no precharged stack. The peak fell to 1.40 V (`doc/failures/stack_nodes.md`).
- **vdd ringing.** The vdd bond wire rang against the lane's few pF of device capacitance, 70 mV past the supply at fast, and every static gate saw it. 22 pF plain and 108 pF behind 2.5 ohm of decoupling, now in drv_ctrl, hold vdd within 1.254 to 1.276 V and took the static logic from 1.349 to 1.317 V (`doc/failures/vdd_ring.md`).
- **Data path bias step.** With drv_en falling, the 18 mA of the data path's bias left in one step and rang vdd 40 mV past the supply. Its pull-down is now a long, narrow device (w=1u, l=1u), so vbn_data falls over about 100 ns, and the drv_en-low case fell from 1.304 to 1.291 V.

What remains at fast is the gate-drain kick of ordinary 1.2 V CMOS edges, 0.06 to 0.14 V above the 1.26 V supply, in clkdiv's dividers (1.401 V in xquarter.xt2p in the last run, with the extracted stage), ser42 and at the mux21 inputs. It comes from a fast edge coupled through the gate-drain capacitance into a node that the other device of the gate holds at a rail. Slower edges or thick-oxide devices in those gates were not tried. At the bench's 50 ps largest step a kick reads about 20 mV low (div_tb at fast: 1.339 V at 20 ps, 1.358 V at 2 ps). The row stays unmet at fast with this figure and the three attempts above; tt (1.310 V) and slow (1.262 V) meet it.
