* bias unit testbench
.include header_tt.spice
.include ../../circuits/bias.sp
.include ../../circuits/drv_stage.sp

* SUPPLIES
* vdd is a flat PWL so that the power-up run can ramp it.
vdd vdd 0 pwl(0 {vdd} 1 {vdd})
vhv vhv 0 {vhv}

* CHIP REFERENCE
iref vdd iref 100u
rref vdd iref 1meg

* ENABLE
ven en_src 0 pwl(0 0 100n 0 100.1n {vdd} 500n {vdd} 500.1n 0 700n 0 700.1n {vdd})
ren en_src drv_en 500

* BLOCK
xbias iref drv_en vbn_clk vbn_data vbn_drv vb vdd vhv vss bias
vss vss 0 0

* LOADS
* Plain capacitors stand in for the tail gates: 1225 units on vbn_drv, 360 on vbn_data, 130 on vbn_clk, and the cascode gates behind R2 on vb.
cload_drv vbn_drv 0 60p
cload_data vbn_data 0 18p
cload_clk vbn_clk 0 6.5p
cload_vb vb 0 2p

* SLICE AT THE LANE OPERATING POINT
* One main slice of drv with data held. The on arm sits 0.98 V under vhv (44 mA in 22.5 ohm) and the off arm at vhv.
* R1 and R2 are those of drv, so vb carries the same load from the outputs as in the lane.
varm_on arm_on 0 {vhv - 0.98}
varm_off arm_off 0 {vhv}
xr1_on arm_on vg_on 0 rhigh w=0.5u l=54u
xr2_on vg_on vb 0 rhigh w=0.5u l=7.3u
xr1_off arm_off vg_off 0 rhigh w=0.5u l=54u
xr2_off vg_off vb 0 rhigh w=0.5u l=7.3u
vgate_on gate_on 0 {vdd}
vgate_off gate_off 0 {vdd - 0.6}
xslice gate_on gate_off arm_off arm_on vg_off vg_on vbn_drv vdd 0 slice_vss drv_slice
vslice slice_vss 0 0

* CONVENTION CHECK
* A bare unit at 50 uA from an ideal source gives the level that vbn_clk and vbn_data must match.
iunit vdd unit 50u
xunit unit unit 0 0 sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.control
set num_threads=1
option klu
tran 50p 1000n 0 0.5n
let t_rise = 100.05n
let t_rise2 = 700.05n

* LEVELS
meas tran lvl_unit avg v(unit) from=450n to=490n
meas tran lvl_vbn_clk avg v(vbn_clk) from=450n to=490n
meas tran lvl_vbn_data avg v(vbn_data) from=450n to=490n
meas tran lvl_vbn_drv avg v(vbn_drv) from=450n to=490n
meas tran lvl_vbn_rep avg v(xbias.vbn_rep) from=450n to=490n
meas tran lvl_vb avg v(vb) from=450n to=490n
meas tran data_off max v(vbn_data) from=600n to=690n
meas tran drv_off max v(vbn_drv) from=600n to=690n

* SLICE CURRENT
meas tran i_slice avg i(vslice) from=450n to=490n
let slice_ma = 1000*i_slice

* SETTLING
let drv_error = abs(v(vbn_drv) - lvl_vbn_drv)
meas tran t_drv1 when drv_error=2m cross=last from=100n to=500n
meas tran t_drv2 when drv_error=2m cross=last from=700n to=1000n
let drv_settle = t_drv1 - t_rise
let drv_settle2 = t_drv2 - t_rise2
let data_error = abs(v(vbn_data) - lvl_vbn_data)
meas tran t_data when data_error=2m cross=last from=100n to=500n
let data_settle = t_data - t_rise
meas tran drv_peak max v(vbn_drv) from=100n to=500n
meas tran drv_800 avg v(vbn_drv) from=950n to=990n
meas tran rep_min min v(xbias.vbn_rep) from=100n to=500n
meas tran rep_max max v(xbias.vbn_rep) from=100n to=500n

* CURRENTS
meas tran i_vdd avg i(vdd) from=450n to=490n
meas tran i_vhv avg i(vhv) from=450n to=490n
meas tran i_vdd_off avg i(vdd) from=600n to=690n
meas tran i_vdd_peak min i(vdd) from=100n to=200n
let i_total = -i_vdd - i_vhv - 50u

* REPLICA STRESS IN OPERATION
* Every other device of the block sits between vdd and vss.
set lvt = ( v(xbias.rep_mid,vdd) v(xbias.rep_mid,xbias.rep_tail) v(vdd,xbias.rep_tail) v(xbias.rep_tail) v(xbias.vbn_rep,xbias.rep_tail) )
set hvt = ( v(xbias.rep_drain,xbias.rep_mid) v(xbias.vg_rep,xbias.rep_mid) v(xbias.rep_drain,xbias.vg_rep) )
let lvpk = 0
foreach t $lvt
  let x = vecmax(abs($t))
  if x > lvpk
    let lvpk = x
  end
end
let hvpk = 0
foreach t $hvt
  let x = vecmax(abs($t))
  if x > hvpk
    let hvpk = x
  end
end
let lv_run = lvpk
let hv_run = hvpk

print lvl_vbn_clk lvl_vbn_data lvl_vbn_drv lvl_vbn_rep lvl_vb lvl_unit
print lvl_vbn_clk-lvl_unit lvl_vbn_data-lvl_unit lvl_vbn_drv-lvl_vbn_rep
print slice_ma
print data_off drv_off drv_peak-lvl_vbn_drv drv_800-lvl_vbn_drv rep_min-lvl_vbn_rep rep_max-lvl_vbn_rep
print drv_settle drv_settle2 data_settle
print i_total i_vhv i_vdd_off i_vdd_peak
print lv_run hv_run
let vtop = vecmax(v(vdd))
set vdd_level = $&vtop
destroy all

* VDD ABSENT
alter @vdd[pwl] = [ 0 0 1 0 ]
alter iref dc = 0
alter ven dc = 0
op
let lvpk = 0
foreach t $lvt
  let x = abs($t)
  if x > lvpk
    let lvpk = x
  end
end
let hvpk = 0
foreach t $hvt
  let x = abs($t)
  if x > hvpk
    let hvpk = x
  end
end
let lv_vdd_absent = lvpk
let hv_vdd_absent = hvpk
print lv_vdd_absent hv_vdd_absent
destroy all

* POWER-UP
* vdd ramps in 1 us with vhv present and drv_en low, then drv_en rises at 4 us.
alter @vdd[pwl] = [ 0 0 1e-6 $vdd_level ]
alter iref dc = 100u
alter @ven[pwl] = [ 0 0 4e-6 0 4.0001e-6 $vdd_level ]
tran 2n 5u 0 4n uic
meas tran rep_final find v(xbias.vbn_rep) at=3.9u
let rep_error = abs(v(xbias.vbn_rep) - rep_final)
meas tran t_rep when rep_error=2m cross=last from=0 to=3.9u
let powerup_settle = t_rep - 1u
meas tran drv_final avg v(vbn_drv) from=4.8u to=4.9u
let drv_after_powerup = drv_final - rep_final
print powerup_settle drv_after_powerup
.endc
.end
