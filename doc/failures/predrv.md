# Predriver tails under an instance multiplier

The first predriver drew 2.5 mA at m=25 instead of about 10 mA, and its output swing was 0.11 V. Its tails were written as kit devices with m=2 and m=6. When a subcircuit is instanced with m on its X line, ngspice hands that multiplier down as the value of m inside, so every inner m is replaced rather than multiplied. A test with a two-unit device in a cell gave 3 units at m=3, and 1 unit without m once another instance of the same cell carried m. The tails are now drawn as fingers (ng=2 and ng=7 of 2 um each), and the predriver holds no device m. With 8 bias units a cell the slow corner gave a 148 ps fall time at the switch gates, too close to 150 ps, so the second stage now has 7 units instead of 6.

The figures are from `benches/unit/cml_tb.sp` on the schematic, and the multiplier cases from a scratch ngspice deck that is not kept.
