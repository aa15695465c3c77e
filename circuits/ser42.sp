.subckt ser42 d0 d1 d2 d3 clk200 clk400 me meb mo mob pe peb po pob vdd vss

* LOCAL CLOCKS
* The true clocks pass an always-on transmission gate whose delay matches the inverter of the complements.
* Both devices of every transmission gate then switch together, so no data node floats during a clock edge.
xc2b clk200 c2b vdd vss ser42_clock_inv
xc2 clk200 c2 vdd vss ser42_pass
xc4b clk400 c4b vdd vss ser42_clock_inv
xc4 clk400 c4 vdd vss ser42_pass

* INPUT LOADS
* The kit flops that drive d0 to d3 overshoot into a light load. The loads also delay the inputs for hold at c2.
xload_d0 d0 vss cap_cmim w=3.6u l=3.6u  ; 20 fF
xload_d1 d1 vss cap_cmim w=3.6u l=3.6u  ; 20 fF
xload_d2 d2 vss cap_cmim w=3.6u l=3.6u  ; 20 fF
xload_d3 d3 vss cap_cmim w=3.6u l=3.6u  ; 20 fF

* EVEN DDR
xhold2 d2 c2b c2 d2_held d2_held_b vdd vss ser42_latch
xsel0 d0 c2b c2 even vdd vss ser42_gate
xsel2 d2_held c2 c2b even vdd vss ser42_gate
xeven even even_b vdd vss ser42_inv

* ODD DDR
xhold3 d3 c2b c2 d3_held d3_held_b vdd vss ser42_latch
xsel1 d1 c2b c2 odd vdd vss ser42_gate
xsel3 d3_held c2 c2b odd vdd vss ser42_gate
xodd odd odd_b vdd vss ser42_inv

* MAIN RETIMING
* xodd_half opens on the same clk400 edge that closes xmo_latch.
* Two inverters delay odd_half so that the new odd bit cannot race into xmo_latch.
* The main latches hold the complement of each bit, so the me and mo chains start from the latch complement.
xme_latch even_b c4b c4 me_state me_state_b vdd vss ser42_latch
xodd_half odd_b c4b c4 odd_half odd_half_b vdd vss ser42_latch
xdelay1 odd_half odd_buffer vdd vss ser42_inv
xdelay2 odd_buffer odd_delayed vdd vss ser42_inv
xmo_latch odd_delayed c4 c4b mo_state mo_state_b vdd vss ser42_latch

* POST RETIMING
* The post latches take the buffered main outputs for the same hold reason.
xpe_latch mo c4b c4 pe_state pe_state_b vdd vss ser42_latch
xpo_latch me c4 c4b po_state po_state_b vdd vss ser42_latch

* OUTPUT DRIVERS
* q of each latch lags qb by one inverter. The chains from qb pass a loaded always-on gate of the same delay,
* so each pair of mux inputs switches together and the mux's cross capacitors cancel its gate-drain kicks.
xme0 me_state_b me_match vdd vss ser42_match
xme1 me_match me_pre vdd vss ser42_predrv
xme2 me_pre me vdd vss ser42_drv
xmeb1 me_state meb_pre vdd vss ser42_predrv
xmeb2 meb_pre meb vdd vss ser42_drv
xmo0 mo_state_b mo_match vdd vss ser42_match
xmo1 mo_match mo_pre vdd vss ser42_predrv
xmo2 mo_pre mo vdd vss ser42_drv
xmob1 mo_state mob_pre vdd vss ser42_predrv
xmob2 mob_pre mob vdd vss ser42_drv
xpe1 pe_state pe_pre vdd vss ser42_predrv
xpe2 pe_pre pe vdd vss ser42_drv
xpeb0 pe_state_b peb_match vdd vss ser42_match
xpeb1 peb_match peb_pre vdd vss ser42_predrv
xpeb2 peb_pre peb vdd vss ser42_drv
xpo1 po_state po_pre vdd vss ser42_predrv
xpo2 po_pre po vdd vss ser42_drv
xpob0 po_state_b pob_match vdd vss ser42_match
xpob1 pob_match pob_pre vdd vss ser42_predrv
xpob2 pob_pre pob vdd vss ser42_drv

* WIRE LOADS
cw_me me vss 10f  ; 50 um to mux21
cw_meb meb vss 10f  ; 50 um to mux21
cw_mo mo vss 10f  ; 50 um to mux21
cw_mob mob vss 10f  ; 50 um to mux21
cw_pe pe vss 10f  ; 50 um to mux21
cw_peb peb vss 10f  ; 50 um to mux21
cw_po po vss 10f  ; 50 um to mux21
cw_pob pob vss 10f  ; 50 um to mux21
.ends ser42

* Every gate is loaded to several times its own input, so its edge is no faster than the edge that drives it.
* A faster edge kicks the next output past the rail through its gate-drain capacitance.
.subckt ser42_inv in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; smallest, 50 ps edge into 7 fF at fast
xp out in vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; matched to nmos
xload out vss cap_cmim w=1.6u l=1.6u  ; 4 fF, with the next gate about 7 fF
.ends ser42_inv

.subckt ser42_predrv in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; four times its input into ser42_drv
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ser42_predrv

.subckt ser42_match in out vdd vss
xn out vdd in vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; always on, delay of the latch output inverter
xp out vss in vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xload out vss cap_cmim w=1.6u l=1.6u  ; 4 fF, as on q
.ends ser42_match

.subckt ser42_drv in out vdd vss
xn out in vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 80 ps edge into 55 fF of mux gate and wire at fast
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; matched to nmos
.ends ser42_drv

.subckt ser42_clock_inv in out vdd vss
xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; 9 fF of gates and load, no faster than the data
xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload out vss cap_cmim w=1.6u l=1.6u  ; 4 fF
.ends ser42_clock_inv

.subckt ser42_pass in out vdd vss
xn out vdd in vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; always on, delay of ser42_clock_inv
xp out vss in vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload out vss cap_cmim w=1.6u l=1.6u  ; 4 fF, as on the complement
.ends ser42_pass

* Equal nmos and pmos widths cancel the gate coupling of the two clocks, which switch together.
.subckt ser42_gate in en enb out vdd vss
xn out en in vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; open while en high, small clock charge
xp out enb in vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; matched to nmos
.ends ser42_gate

.subckt ser42_latch d en enb q qb vdd vss
xin d en enb x vdd vss ser42_gate
xfwd x qb vdd vss ser42_inv
xout qb q vdd vss ser42_inv
xhold q enb en x vdd vss ser42_keep
.ends ser42_latch

.subckt ser42_keep in en enb out vdd vss
xn out en in vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; opens as the input gate closes
xp out enb in vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends ser42_keep
