# Lane with mismatch: decks that drew another part

A lane run with a mismatch header characterises its blocks in decks of their own before the lane deck runs. ngspice draws each kit device's mismatch numbers in the order of the expanded netlist, and every deck that loads the header starts again from the same seed, so a device draws the numbers of its position in each deck. The characterisation's decks hold fewer blocks than the lane and list them in another order, and the lane deck puts the bench's flip-flops and tie cells behind tx_lane only by chance of its text. The comparator deck of the last clean-clone run, loaded with a slow mismatch header and seed 1, gave all 23 MOSFETs of strongarm other threshold shifts and mobility factors than the lane deck of the same header, so the model would have been trained on another chip than the lane ran.

Fixed: when the header draws mismatch, every characterisation deck and the lane deck list the IP's blocks first and in tx_lane's order, with stand-ins that draw as many numbers for the blocks a deck leaves out (Lane bench note, Runs with mismatch). The same comparison then found every MOSFET of every deck equal to the lane deck's in two samples at slow and -8%. A stand-in one number short or long is caught by the same check (unit test on a small netlist).

## Lane deck operating point with KLU

In `make lane-mismatch` on commits 152cd55 and a3f1a91, sample 9 at slow and +8% trained on its model (DCC code 7), but the lane deck stopped at its operating point with "timestep too small", naming an ESD diode of the p pad (d.xlane.xpadp.xesd_up). The same deck with more iterations and steps for the operating point (`itl1=1000 itl6=500 gminsteps=100 srcsteps=100`) failed again. Without `.options klu` it ran through, and gave 0 bit errors, a 1.457 Vppd eye and -5.05 ps of even/odd on the 1010 segment. The lane bench now runs the deck again without `.options klu` when ngspice says that the operating point could not be simulated, and reads ngspice's errors from both of its outputs, since that message goes to the error output. A deck that runs with KLU never reruns, so the CI runs keep KLU, which saves about a sixth of the lane deck's CPU. The bench of commit 4bcdadc, run on sample 9's header and netlist with the environment that signoff gives it, trained code 7 again, reran the deck without KLU and printed the figures above (433.6 CPU s). The whole target has not been run again since.
