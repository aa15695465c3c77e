.subckt strongarm inp inn clk q vdd vss

* LOCAL BIAS
xbias_r vdd nbias vss rppd w=0.5u l=68u  ; 20 uA at tt, only the gain follows it
xbias_d nbias nbias vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_c nbias vss cap_cmim w=10u l=10u  ; 0.15 pF

* PREAMPLIFIER
* A static pair takes the input, so the clocked pair kicks only the preamplifier outputs. A clocked pair of 16 um2 on
* the inputs kicked the sensor's last section by 9 mV. The preamplifier's gain divides the offset of the clocked stages.
xamp_tail amptail nbias vss vss sg13_lv_nmos w=2u l=1u m=3 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 60 uA at tt
xamp_p ampn inp amptail vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u  ; 16 um2, 1.4 mV offset sigma for the pair
xamp_n ampp inn amptail vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.4u pd=16.8u
xamp_rp vdd ampp vss rppd w=2u l=85u  ; 11k, gain 3.2 at slow to 5.1 at fast, outputs near 0.86 V at tt
xamp_rn vdd ampn vss rppd w=2u l=85u
xamp_cp ampp vss cap_cmim w=3.7u l=3.7u  ; 20 fF, holds the outputs against the kick of the clocked pair
xamp_cn ampn vss cap_cmim w=3.7u l=3.7u
* The latch's kick at the preamplifier outputs returned through the pair's gate-drain capacitance and left the inputs
* 2 to 3 uV off a 2k source 4.5 ns later, past the characterisation's limit. Each input also sees the opposite output
* through a capacitor near that gate-drain capacitance, which cancels most of it.
xneut_p inp ampp cap_cmim w=2.2u l=2.2u  ; 7 fF
xneut_n inn ampn cap_cmim w=2.2u l=2.2u

* INPUT PAIR AND TAIL
xtail tail clk vss vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; slow integration for gain
xinp dp ampp tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; small, its kick is what reaches the inputs
xinn dn ampn tail vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LATCH
xlnp outn outp dp vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; long for offset, narrow to limit the kick on the held output
xlnn outp outn dn vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpp outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlpn outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LATCH LOADS
* When one output is precharged from low, the gate-channel capacitance of the other side's latch nmos couples its
* edge into the held output, which only the small precharge device holds. The loads take that charge and slow the
* regeneration a little. A 4u/0.5u latch nmos with 4 fF lifted the held output 94 mV past vdd at fast.
xload_p outp vss cap_cmim w=5.2u l=5.2u  ; 40 fF
xload_n outn vss cap_cmim w=5.2u l=5.2u  ; 40 fF

* PRECHARGE
* dp and dn are left to charge through the latch nmos to a threshold below vdd. Pulled to vdd, they lift
* the held output 0.1 V above vdd through the gate of the latch nmos at fast.
xpre_op outp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; small, less clock kick
xpre_on outn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* OUTPUT BUFFERS
* Equal inverters isolate the latch from the SR gates, whose input load depends on the held state and made the last decision repeat.
xbuf_p setb outp vdd vss strongarm_inv
xbuf_n set outn vdd vss strongarm_inv

* SR LATCH
* set and setb pull one side of a weak cross-coupled pair low. The pmos stack of a NOR latch would float and be kicked past vdd.
xload_set set vss cap_cmim w=3.7u l=3.7u  ; 20 fF, slows the edges of set and setb, which kicked q and qb below vss
xload_setb setb vss cap_cmim w=3.7u l=3.7u  ; 20 fF
xset_q q setb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; overrides the latch pmos
xset_qb qb set vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_qn q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_qp q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; weak, set overrides
xhold_qbn qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhold_qbp qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_q q vss 10f  ; 50 um to the synchroniser
.ends strongarm

.subckt strongarm_inv y a vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends strongarm_inv
