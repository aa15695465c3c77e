# ser42 output polarity

The first ser42 netlist passed every bit to the post outputs correctly but carried the complement of every bit on me and mo. The output chain for each latch was an inverter and a driver, and it was connected to the inverted latch node, so the two inversions left me equal to the latch complement. The post latches sample me and mo, so their own double inversion cancelled the error and hid it from a post-only check. The unit testbench compares me, mo, pe and po with the sent nibbles, and it reported every main sample wrong and every post sample right. The output chains now start from the true latch node, and the same testbench passes at typical, slow and fast.
