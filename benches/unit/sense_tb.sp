* duty_sense and strongarm unit testbench
.include header_tt.spice
.include ../../circuits/duty_sense.sp
.include ../../circuits/strongarm.sp

.param duty=0.5
.param period=2.5n
.param edge=75p
.param swing=0.6
.param lsb=0.00389
.param tstep=305n
.param delta={lsb*period/2}
.param notch={swing*delta/edge}

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CLOCK
* clkbuf is modelled as a 0.6 V CML pair with 75 ps linear edges behind its 140 ohm loads and its 50 fF of wire.
* From tstep the duty is one LSB lower. Two small trapezoids in series with each source move every edge by half the step.
vclkp srcp0 0 pulse({vdd-swing} {vdd} 0 {edge} {edge} {duty*period-edge} {period})
vrisep srcp1 srcp0 pulse(0 {-notch} {tstep} {delta} {delta} {edge-delta} {period})
vfallp srcp srcp1 pulse(0 {-notch} {tstep+duty*period-delta} {delta} {delta} {edge-delta} {period})
vclkn srcn0 0 pulse({vdd} {vdd-swing} 0 {edge} {edge} {duty*period-edge} {period})
vrisen srcn1 srcn0 pulse(0 {notch} {tstep} {delta} {delta} {edge-delta} {period})
vfalln srcn srcn1 pulse(0 {notch} {tstep+duty*period-delta} {delta} {delta} {edge-delta} {period})
rclkp srcp clkp 140
rclkn srcn clkn 140
cw_clkp clkp 0 50f  ; 250 um from clkbuf
cw_clkn clkn 0 50f

* CONTROLS
* The duty steps down by one LSB at tstep. Then the half step is switched on with chop low, chop is raised, and the half step is switched off again.
* The load comparator holds one decision across the two levels of each step, so its kickback does not change sides within a measurement.
vchop chop 0 pwl(0 0 755n 0 755.1n {vdd})
vhalf half 0 pwl(0 0 555n 0 555.1n {vdd} 955n {vdd} 955.1n 0)

* SENSOR WITH ITS COMPARATOR
* Every filter node starts near its settled level to avoid a long initial step. The limiter swings about 0.54 V
* at tt, and the buffer output sits near 0.95 V with a gain near one.
.ic v(xsense.limp)={vdd-0.54*(1-duty)} v(xsense.midp)={vdd-0.54*(1-duty)} v(xsense.limn)={vdd-0.54*duty} v(xsense.midn)={vdd-0.54*duty}
.ic v(xsense.innerp)={0.95+0.52*(duty-0.5)} v(avgp)={0.95+0.52*(duty-0.5)} v(xsense.innern)={0.95-0.52*(duty-0.5)} v(avgn)={0.95-0.52*(duty-0.5)}
xsense clkp clkn chop half avgp avgn vdd vss duty_sense
xload avgp avgn clk100 q_load vdd vss strongarm

* COMPARATOR AT +-1 MV
* The inputs alternate between +1 mV and -1 mV about 0.92 V every 100 ns, through the sensor's last section.
vcm cm 0 0.92
vdiff dsrc 0 pulse(1m -1m 100n 0.1n 0.1n 99.9n 200n)
ein_p tp cm dsrc 0 0.5
ein_n tn cm dsrc 0 -0.5
xrtp tp inp vss rppd w=1u l=26.5u
xrtn tn inn vss rppd w=1u l=26.5u
xctp inp vss cap_cmim w=20u l=20u
xctn inn vss cap_cmim w=20u l=20u
cwtp inp vss 20f
cwtn inn vss 20f
xcompare inp inn clk100 q vdd vss strongarm
cq q 0 5f

* WORD CLOCK
* clk100 rises at 5 ns + k 10 ns. The comparator samples on the rising edge and precharges while clk100 is low.
vclk clk_src 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
rclk clk_src clk100 100

.control
set num_threads=1
option klu

* DUTY 45% AND 55%
foreach d 45 55
  alterparam duty = 0.$d
  reset
  tran 20p 300n 0 20p
  let sensed = v(avgp) - v(avgn)
  meas tran level avg sensed from=260n to=300n
  set level_$d = "$&level"
end

* DUTY 50%
alterparam duty = 0.5
reset
tran 20p 1155n 0 20p
let sensed = v(avgp) - v(avgn)
meas tran level_50 avg sensed from=260n to=300n

* RIPPLE
* The comparator only samples at the end of its precharge, and its own kickback during the decision is far larger than the clock ripple.
* The sampled ripple is therefore read over the last 4 ns of five precharge half-cycles, which covers every phase of the 400 MHz clock.
let top = -1
let bottom = 1
let k = 25
while k < 30
  let window_start = k*10n + 1n
  let window_end = k*10n + 5n
  meas tran window_max max sensed from=$&window_start to=$&window_end
  meas tran window_min min sensed from=$&window_start to=$&window_end
  if window_max > top
    let top = window_max
  end
  if window_min < bottom
    let bottom = window_min
  end
  let k = k + 1
end
let ripple = (top - bottom)/2
meas tran whole_max max sensed from=250n to=300n
meas tran whole_min min sensed from=250n to=300n
let ripple_with_kickback = (whole_max - whole_min)/2

* ONE-LSB STEP
* Every level here is sampled 20 ps ahead of a clk100 rising edge, the k-th sample k 10 ns after the step and the final level 250 ns after it.
let tstep = 305n
meas tran before find sensed at=304.98n
meas tran stepped find sensed at=554.98n
let step = stepped - before
let late = 0
let error_late = 1
let error_next = 0
let k = 1
while k <= 20
  let t_sample = tstep + k*10n - 20p
  meas tran sample find sensed at=$&t_sample
  let error = abs(sample - stepped)/abs(step)
  if k = 10
    let error_100n = error
  end
  if error > 0.05
    let late = k
    let error_late = error
  end
  if k = late + 1
    let error_next = error
  end
  let k = k + 1
end
if error_next < 1e-6
  let error_next = 1e-6
end
let settle = 10n*(late + ln(error_late/0.05)/ln(error_late/error_next))
if late = 20
  echo the step did not settle within 200 ns
end

* HALF STEP AT BOTH CHOP SETTINGS
meas tran half_off avg sensed from=515n to=555n
meas tran half_on avg sensed from=715n to=755n
meas tran chop_half_on avg sensed from=915n to=955n
meas tran chop_half_off avg sensed from=1115n to=1155n
let half_chop_low = half_on - half_off
let half_chop_high = chop_half_off - chop_half_on

* CHOP CHANGE
* chop rises at 755 ns, on a rising edge of clkp. The error 100 ns later is read against the level 200 ns later.
meas tran chop_before find sensed at=754.98n
meas tran chop_100n find sensed at=854.98n
meas tran chop_after find sensed at=954.98n
let chop_error = chop_100n - chop_after

* DECISIONS
* q is read 4 ns after the last two clk100 edges of every +-1 mV phase.
let right = 0
foreach ts 89n 99n 189n 199n 289n 299n 389n 399n 489n 499n 589n 599n 689n 699n 789n 799n
  meas tran qd find v(q) at=$ts
  meas tran vin find v(dsrc) at=$ts
  if (vin > 0 & qd > 0.6) | (vin < 0 & qd < 0.6)
    let right = right + 1
  end
  echo decision at $ts input $&vin q $&qd
end

* DECISION TIME
* q is read at half vdd on its first fall and its second rise, against the clk100 edge that started each decision.
meas tran q_fall when v(q)={vdd/2} fall=1
meas tran q_rise when v(q)={vdd/2} rise=2
let decide_fall = q_fall - (5n + 10n*floor((q_fall - 5n)/10n))
let decide_rise = q_rise - (5n + 10n*floor((q_rise - 5n)/10n))

* SUMMARY
let level_45 = $level_45
let level_55 = $level_55
let gain = (level_55 - level_45)/10
let half_duty = half_chop_low/gain
let half_lsb = half_chop_low/abs(step)
echo sensor at 45 / 50 / 55% duty (mV) and gain (mV per %)
print level_45*1e3 level_50*1e3 level_55*1e3 gain*1e3
echo sampled ripple and whole ripple with the comparator kickback (mV)
print ripple*1e3 ripple_with_kickback*1e3
echo one-LSB step down (mV) then its error 100 ns later as a fraction of the step then the settling time to 0.05 of the step
print step*1e3 error_100n settle
echo half step at chop low and at chop high (mV) then the chop-low half step as duty (%) and in steps of lsb
print half_chop_low*1e3 half_chop_high*1e3 half_duty half_lsb
echo sensor before and after the chop change then its error 100 ns after the change (mV)
print chop_before*1e3 chop_after*1e3 chop_error*1e3
echo comparator decisions right at +-1 mV out of 16
print right
echo decision time from the clk100 edge to q at half vdd, falling and rising (ns)
print decide_fall*1e9 decide_rise*1e9
rusage time
.endc
.end
