.subckt predrv inp inn outp outn vbn vdd vss

* FIRST STAGE
* Tails are drawn as fingers, not with m, because ngspice replaces a device m inside a subcircuit instanced with m.
xtail1 tail1 vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 100 uA, 2 bias units
xin1p mid1n inp tail1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switches fully on 0.55 V
xin1n mid1p inn tail1 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; switches fully on 0.55 V
xload1p vdd mid1p vss rppd w=0.5u l=12u  ; 0.62 V at 100 uA
xload1n vdd mid1n vss rppd w=0.5u l=12u  ; 0.62 V at 100 uA

* SECOND STAGE
xtail2 tail2 vbn vss vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u  ; 350 uA, 7 bias units
xin2p outn mid1p tail2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; off side at Vgs under 0.1 V
xin2n outp mid1n tail2 vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; off side at Vgs under 0.1 V
xload2p vdd outp vss rppd w=1u l=6.8u  ; 0.63 V at 350 uA
xload2n vdd outn vss rppd w=1u l=6.8u  ; 0.63 V at 350 uA
cw_outp outp vss 10f  ; 50 um to the switch gates
cw_outn outn vss 10f  ; 50 um to the switch gates

.ends predrv
