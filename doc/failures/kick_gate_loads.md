# Every gate loaded

The second attempt loaded every node of ser42 and clkdiv to about eight times the input of the gate that drives it. Every data inverter, the toggle's master inverter and NOR, and the toggle's local clock became 0.3/0.6 um with a 7 fF cap_cmim on its output. The local clocks of ser42 became 0.5/1 um with 10 fF, the latch nodes x got 5 fF, every pass gate went to 0.3/0.3 um and ser42's mux drivers to 2/4 um with 20 fF. Each mux21 output took a capacitor of about the off data device's gate-drain capacitance (18 fF, measured at fast) from the complement of each data gate that drives it, so that the two data edges of a pair cancel on the output.

At fast the sg13_lv peak fell from 1.359 to 1.330 V, and the internal nodes of ser42 stayed within 33 mV of the rails. The peak was now rst_supply of clkdiv in reset, 72 mV below vss, set by the edges of m2 and s1 through the pmos of both reset gates while only a 0.5 um nmos held the node. The mux outputs stayed within 56 mV of vdd.

The loaded gates were too slow at slow. div_tb at slow gave 776 ps from clk400c to clk200 (474 ps before) and put ser42's output transitions up to 1.24 ns into the 1.25 ns phase, which gave 50 bit errors. At fast the input hold margin of d0 to d3 fell from 148 to 100 ps, because c2 now lagged clk200 by more.

The peaks come from the scratch deck of the lane's CMOS cells (see the sg13_lv stress note) at fast with a 2 ps step, and the timing from div_tb at slow and fast with a 5 ps step.
