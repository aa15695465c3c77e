* CML mux and predriver unit testbench
.include header_tt.spice
.include ../../circuits/mux21.sp
.include ../../circuits/predrv.sp

.param vclo={vdd-0.6}

* SUPPLIES AND BIAS
vss vss 0 0
vddm vddm vss {vdd}
vddp vddp vss {vdd}
vddc vddc vss {vdd}
vdds vdds vss {vdd}
ibias vdds vbn 50u
xdiode vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* CLOCK FROM CLKBUF, 50 OHM A SIDE
vclkp ckp vss pulse({vclo} {vdd} 1n 100p 100p 1.15n 2.5n)
vclkn ckn vss pulse({vdd} {vclo} 1n 100p 100p 1.15n 2.5n)
rclkp ckp clkp 50
rclkn ckn clkn 50

* CMOS DATA, 1 KOHM A SIDE
* Even data changes in the middle of the clkp low phase and odd data in the middle of the high phase.
vdep srcep vss pwl(0n {vdd} 10.375n {vdd} 10.475n 0 25.375n 0 25.475n {vdd} 27.875n {vdd} 
+ 27.975n 0 40.375n 0 40.475n {vdd} 45.375n {vdd} 45.475n 0 55.375n 0 55.475n {vdd} 
+ 57.875n {vdd} 57.975n 0 60.375n 0 60.475n {vdd})
vden srcen vss pwl(0n 0 10.375n 0 10.475n {vdd} 25.375n {vdd} 25.475n 0 27.875n 0 
+ 27.975n {vdd} 40.375n {vdd} 40.475n 0 45.375n 0 45.475n {vdd} 55.375n {vdd} 55.475n 0 
+ 57.875n 0 57.975n {vdd} 60.375n {vdd} 60.475n 0)
vdop srcop vss pwl(0n {vdd} 9.125n {vdd} 9.225n 0 16.625n 0 16.725n {vdd} 19.125n {vdd} 
+ 19.225n 0 24.125n 0 24.225n {vdd} 26.625n {vdd} 26.725n 0 31.625n 0 31.725n {vdd} 
+ 36.625n {vdd} 36.725n 0 39.125n 0 39.225n {vdd} 44.125n {vdd} 44.225n 0 46.625n 0 
+ 46.725n {vdd} 49.125n {vdd} 49.225n 0 51.625n 0 51.725n {vdd} 56.625n {vdd} 56.725n 0 
+ 59.125n 0 59.225n {vdd} 61.625n {vdd} 61.725n 0)
vdon srcon vss pwl(0n 0 9.125n 0 9.225n {vdd} 16.625n {vdd} 16.725n 0 19.125n 0 
+ 19.225n {vdd} 24.125n {vdd} 24.225n 0 26.625n 0 26.725n {vdd} 31.625n {vdd} 31.725n 0 
+ 36.625n 0 36.725n {vdd} 39.125n {vdd} 39.225n 0 44.125n 0 44.225n {vdd} 46.625n {vdd} 
+ 46.725n 0 49.125n 0 49.225n {vdd} 51.625n {vdd} 51.725n 0 56.625n 0 56.725n {vdd} 
+ 59.125n {vdd} 59.225n 0 61.625n 0 61.725n {vdd})
rdep srcep dep 1k
rden srcen den 1k
rdop srcop dop 1k
rdon srcon don 1k

* DEVICES UNDER TEST
xmux dep den dop don clkp clkn mainp mainn vbn vddm vss mux21
xpre mainp mainn gmp gmn vbn vddp vss predrv m=25

* DRIVER SWITCH PAIRS
* Stand-in for the 25 main switch pairs of drv: 18 um lv devices of about 25 fF a gate, on an ideal 1.75 mA tail each.
xswp drp gmp swtail vss sg13_lv_nmos w=18u l=0.13u ng=2 m=25 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xswn drn gmn swtail vss sg13_lv_nmos w=18u l=0.13u ng=2 m=25 as=6.12p ad=3.42p ps=37.36u pd=18.76u
iswtail swtail vss 43.75m
vdrp vdds drp 0
vdrn vdds drn 0

* INPUT CAPACITANCE OF PREDRV
vcinp cinp vss dc {vdd-0.3} ac 0.5
vcinn cinn vss dc {vdd-0.3} ac -0.5
xprecap cinp cinn capp capn vbn vddc vss predrv m=25
xcapp dcap capp ctail vss sg13_lv_nmos w=18u l=0.13u ng=2 m=25 as=6.12p ad=3.42p ps=37.36u pd=18.76u
xcapn dcap capn ctail vss sg13_lv_nmos w=18u l=0.13u ng=2 m=25 as=6.12p ad=3.42p ps=37.36u pd=18.76u
ictail ctail vss 43.75m
vdcap vdds dcap 0

.control
set num_threads=1

* INPUT CAPACITANCE AT THE CROSSING POINT
ac lin 1 400meg 400meg
let cin = -imag(i(vcinp))/(2*pi*400e6*0.5)
print cin

* TRANSIENT
tran 2p 81.05n 0 5p
let vmux = v(mainp) - v(mainn)
let vout = v(gmp) - v(gmn)
let vclk = v(clkp) - v(clkn)

* LEVELS
meas tran mux_hi max v(mainp) from=62n to=81n
meas tran mux_lo min v(mainp) from=62n to=81n
let mux_swing = mux_hi - mux_lo
meas tran mux_peak max v(mainp) from=5n to=61n
meas tran pre_hi max v(gmp) from=5n to=81n
meas tran pre_lo min v(gmp) from=5n to=81n
let pre_swing = pre_hi - pre_lo
print mux_swing mux_peak pre_swing

* EDGES AND DELAY ON 1010
let v20 = pre_lo + 0.2*pre_swing
let v80 = pre_lo + 0.8*pre_swing
meas tran t20r when v(gmp)=$&v20 rise=1 from=70.5n
meas tran t80r when v(gmp)=$&v80 rise=1 from=70.5n
meas tran t80f when v(gmp)=$&v80 fall=1 from=70.5n
meas tran t20f when v(gmp)=$&v20 fall=1 from=70.5n
let rise = t80r - t20r
let fall = t20f - t80f
meas tran tclk when vclk=0 rise=1 from=70.5n
meas tran tcross when vout=0 rise=1 from=70.5n
let delay = tcross - tclk
print rise fall delay

* EVEN AND ODD UI ON 1010
meas tran todd when vout=0 fall=1 from=70.5n
meas tran tnext when vout=0 rise=2 from=70.5n
let even_ui = todd - tcross
let odd_ui = tnext - todd
let even_odd = even_ui - odd_ui
print even_ui odd_ui even_odd

* EYE HEIGHT AT BIT CENTRES
compose bits values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let one_min = 10
let zero_max = -10
let k = 8
while k < 64
  let tsample = 1.05n + k*1.25n + 0.625n + delay
  let sample = 0
  meas tran sample find vout at=$&tsample
  if bits[k] = 1
    if sample < one_min
      let one_min = sample
    end
  else
    if sample > zero_max
      let zero_max = sample
    end
  end
  let k = k + 1
end
let eye_height = one_min - zero_max
print one_min zero_max eye_height

* EYE WIDTH FROM CROSSING SPREAD
* A crossing that is not found within 0.4 ns of its place counts as 1 ns late.
let early = 1
let late = -1
let crossings = 0
let k = 8
while k < 64
  if bits[k] <> bits[k-1]
    let tideal = 1.05n + k*1.25n + delay
    let tstart = tideal - 0.4n
    let tstop = tideal + 0.4n
    let tc = tideal + 1n
    meas tran tc when vout=0 cross=1 from=$&tstart to=$&tstop
    let phase = tc - tideal
    if phase < early
      let early = phase
    end
    if phase > late
      let late = phase
    end
    let crossings = crossings + 1
  end
  let k = k + 1
end
let eye_width = 1.25n - (late - early)
print crossings early late eye_width

* SUPPLY CURRENTS AND SWITCH LEAKAGE
meas tran imux avg i(vddm) from=5n to=81n
meas tran ipre avg i(vddp) from=5n to=81n
let tlow = 1.05n + 57*1.25n + 0.625n + delay
meas tran ioff find i(vdrp) at=$&tlow
meas tran vtail find v(swtail) at=$&tlow
let idd_mux = -imux
let idd_pre = -ipre
let leak = ioff/43.75m
let vgs_off = pre_lo - vtail
print idd_mux idd_pre leak vgs_off
rusage time
.endc

.end
