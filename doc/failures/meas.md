# PRBS reset in the stream testbench

The first stream testbench gave the reset line its low value in the declaration and checked d only after three clock edges. The check passed, but a separate Icarus run that looked at d 1 ns after time zero read xxxx. A declaration initializer sets rst_n before any process waits on it, so no negedge reaches the asynchronous reset, and d was only cleared by the first clk200 edge. Since clk200 stays low while clkdiv is in reset, d would have stayed unknown through the whole reset. The testbench now drives rst_n low from its initial block (X to 0 is a negedge) and fails if d is unknown or non-zero before the first clock edge. With the reset made synchronous as a check, the testbench stops with that failure.
