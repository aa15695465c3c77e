* duty_sense and strongarm unit testbench
.include header_tt.spice
.include ../../circuits/duty_sense.sp
.include ../../circuits/strongarm.sp

.param duty=0.5
.param period=2.5n
.param edge=75p

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* clkbuf is modelled as a 0.6 V CML pair with a 300 ohm output impedance.
vclkp srcp 0 pulse({vdd-0.6} {vdd} 0 {edge} {edge} {duty*period-edge} {period})
vclkn srcn 0 pulse({vdd} {vdd-0.6} 0 {edge} {edge} {duty*period-edge} {period})
rclkp srcp clkp 300
rclkn srcn clkn 300

* CONTROLS
vchop chop 0 0
vhalf half 0 pwl(0 0 400n 0 400.1n {vdd})

* SENSOR WITH ITS COMPARATOR
* The filters start at the clock's mid level to avoid a 0.6 V initial step.
.ic v(avgp)={vdd-0.3} v(avgn)={vdd-0.3} v(xsense.midp)={vdd-0.3} v(xsense.midn)={vdd-0.3}
xsense clkp clkn chop half avgp avgn vdd vss duty_sense
xload avgp avgn clk100 q_load vdd vss strongarm

* COMPARATOR AT +-1 MV
* The inputs alternate between +1 mV and -1 mV about 0.92 V every 100 ns, through the sensor's own source impedance.
vcm cm 0 0.92
vdiff dsrc 0 pulse(1m -1m 100n 0.1n 0.1n 99.9n 200n)
ein_p tp cm dsrc 0 0.5
ein_n tn cm dsrc 0 -0.5
xrtp tp inp vss rppd w=1u l=77u
xrtn tn inn vss rppd w=1u l=77u
xctp inp vss cap_cmim w=36u l=36u
xctn inn vss cap_cmim w=36u l=36u
xcompare inp inn clk100 q vdd vss strongarm
cq q 0 5f

* WORD CLOCK
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk100 100

.control
set num_threads=1
option klu

* DUTY SWEEP
foreach d 0.45 0.5 0.55
  alterparam duty = $d
  reset
  tran 20p 400n 0 20p
  let sensed = v(avgp) - v(avgn)
  meas tran diff avg sensed from=360n to=400n
  meas tran rip_max max sensed from=380n to=400n
  meas tran rip_min min sensed from=380n to=400n
  let ripple = (rip_max - rip_min) / 2
  echo duty $d
  print diff ripple
end

* HALF STEP AND SETTLING
alterparam duty = 0.5
reset
tran 20p 800n 0 20p
let sensed = v(avgp) - v(avgn)
meas tran before avg sensed from=360n to=400n
meas tran after avg sensed from=760n to=800n
let step = after - before
let band = before + 0.9 * step
meas tran t_half when sensed=band rise=1 from=400n
let settle = t_half - 400n
print step settle

* DECISIONS
* q is read 4 ns after the last two clk100 edges of every +-1 mV phase.
foreach ts 89n 99n 189n 199n 289n 299n 389n 399n 489n 499n 589n 599n 689n 699n 789n 799n
  meas tran qd find v(q) at=$ts
  meas tran vin find v(dsrc) at=$ts
  echo decision at $ts input $&vin q $&qd
end
.endc
.end
