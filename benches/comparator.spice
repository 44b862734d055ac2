Comparator noise and decision time
* The clock is high for 72.2 ns and low for 5 ns, as at the fastest clock of the trim window.
* The input takes -0.5, +0.5, +0.5, -0.5 and -0.5 LSB in the first five periods, so a timed decision follows one
* of each sign, and then +0.001 and -0.001 LSB, where the latch is slow to part its outputs.

* vref and bits come from the sizer's reference.spice, which the simulator's header includes
.param lsb={2*vref/2**bits}
.csparam lsb_volts={lsb}
.param trise=100p tstart=5n thigh=72.2n tlow=5n
.param period={thigh+tlow}
.param small=0.001
* Move the input in the middle of each reset
.param t1={tstart+period-tlow/2}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vd d 0 dc 0 ac 1 pwl(0 {-lsb/2} {t1} {-lsb/2} {t1+trise} {lsb/2}
+ {t1+2*period} {lsb/2} {t1+2*period+trise} {-lsb/2}
+ {t1+4*period} {-lsb/2} {t1+4*period+trise} {small*lsb}
+ {t1+5*period} {small*lsb} {t1+5*period+trise} {-small*lsb})
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
* Trim codes at zero, so both bodies sit at the ladder's middle tap and no auxiliary device conducts
Vclk clk 0 dc 0 pulse(0 {vdd} {tstart} {trise} {trise} {thigh-trise} {period})
Xdut vdd vss clk inp inn outp outn valid vss vss vss vss vss vss vss vss vss comparator
Cp outp 0 10f
Cn outn 0 10f

* Hold the integration nodes and the latch for the noise analysis. The resistors are noiseless, and open in the transient.
Rp xdut.p hp 1e12 noisy=0
Rq xdut.q hq 1e12 noisy=0
Rx xdut.x hx 1e12 noisy=0
Ry xdut.y hy 1e12 noisy=0
Vhp hp 0 0
Vhq hq 0 0
Vhx hx 0 0
Vhy hy 0 0

* The trim ladder's resistors turn negative at some ten volts, which gives the operating point false roots with
* the ladder at tens of volts, so every tap starts near the middle tap's 0.1 V at 1.8 V
.nodeset v(xdut.lt0)={vdd/18} v(xdut.lt1)={vdd/18} v(xdut.lt2)={vdd/18} v(xdut.lt3)={vdd/18} v(xdut.lt4)={vdd/18} v(xdut.lt5)={vdd/18} v(xdut.lt6)={vdd/18} v(xdut.lt7)={vdd/18} v(xdut.lt8)={vdd/18} v(xdut.lt9)={vdd/18} v(xdut.lt10)={vdd/18} v(xdut.lt11)={vdd/18} v(xdut.lt12)={vdd/18} v(xdut.lt13)={vdd/18} v(xdut.lt14)={vdd/18} v(xdut.lt15)={vdd/18} v(xdut.lt16)={vdd/18} v(xdut.lt17)={vdd/18} v(xdut.lt18)={vdd/18} v(xdut.lt19)={vdd/18} v(xdut.lt20)={vdd/18} v(xdut.lt21)={vdd/18} v(xdut.lt22)={vdd/18} v(xdut.lt23)={vdd/18} v(xdut.lt24)={vdd/18} v(xdut.lt25)={vdd/18} v(xdut.lt26)={vdd/18} v(xdut.lt27)={vdd/18} v(xdut.lt28)={vdd/18} v(xdut.lt29)={vdd/18} v(xdut.lt30)={vdd/18}

* A shunt of 1 Tohm on every node keeps the first Newton step of the operating point from a singular matrix,
* which the trim ladder's behavioural resistors cause at ff_hot
.option rshunt=1e12

.control
set num_threads=1

* Run seven periods. A largest step of 50 ps keeps a 0.5 LSB decision right at ff_cold, where 100 ps does not.
tran 10p 545n 0 50p
let supply = v(vdd)[0]
let half = supply/2
let lsb_v = lsb_volts

* Take the integration time from the first period, from the buffered clock's edge to a fall of the
* integration nodes' common mode by 0.3 of the supply
let common = (v(xdut.p) + v(xdut.q))/2
meas tran edge1 when v(xdut.clki)=half rise=1
meas tran dropped when common=supply*0.7 fall=1
let tint = dropped - edge1
let middle = edge1 + tint/2
meas tran vp find v(xdut.p) at=middle
meas tran vq find v(xdut.q) at=middle
meas tran vx find v(xdut.x) at=middle
meas tran vy find v(xdut.y) at=middle

* Time each decision from the clock edge to VALID, and read both outputs as VALID rises
meas tran edge2 when v(clk)=half rise=2
meas tran valid2 when v(valid)=half rise=2
meas tran win2 find v(outp) at=valid2
meas tran lose2 find v(outn) at=valid2
meas tran edge3 when v(clk)=half rise=3
meas tran valid3 when v(valid)=half rise=3
meas tran win3 find v(outp) at=valid3
meas tran lose3 find v(outn) at=valid3
meas tran edge4 when v(clk)=half rise=4
meas tran valid4 when v(valid)=half rise=4
meas tran win4 find v(outn) at=valid4
meas tran lose4 find v(outp) at=valid4
meas tran edge5 when v(clk)=half rise=5
meas tran valid5 when v(valid)=half rise=5
meas tran win5 find v(outn) at=valid5
meas tran lose5 find v(outp) at=valid5
meas tran edge6 when v(clk)=half rise=6
meas tran valid6 when v(valid)=half rise=6
meas tran high6 find v(outp) at=valid6
meas tran low6 find v(outn) at=valid6
meas tran edge7 when v(clk)=half rise=7
meas tran valid7 when v(valid)=half rise=7
meas tran high7 find v(outp) at=valid7
meas tran low7 find v(outn) at=valid7

* Take the energy of one period from the supply, and the clock's load from the charge of its rising edge, which
* a driver draws from its own supply once a period
meas tran supply_charge integ i(vdd) from=edge3 to=edge4
let rise_from = edge3 - 1e-10
let rise_to = edge3 + 2e-10
meas tran clock_charge integ i(vclk) from=rise_from to=rise_to
let clock_ff = -clock_charge/supply*1e15
let energy_pj = -(supply_charge + clock_charge)*supply*1e12

let rising_ns = max(valid2 - edge2, valid3 - edge3)*1e9
let falling_ns = max(valid4 - edge4, valid5 - edge5)*1e9
let decision_ns = max(rising_ns, falling_ns)
let small_ns = max(valid6 - edge6, valid7 - edge7)*1e9
let tint_ns = tint*1e9

* Each decision must have the right sign, and both outputs must sit beyond the logic levels, 0.3 and 0.7 of the supply, as VALID rises
let losers = (lose2 lt 0.3*supply) & (lose3 lt 0.3*supply) & (lose4 lt 0.3*supply) & (lose5 lt 0.3*supply)
let parted6 = (high6 gt 0.7*supply & low6 lt 0.3*supply) | (low6 gt 0.7*supply & high6 lt 0.3*supply)
let parted7 = (high7 gt 0.7*supply & low7 lt 0.3*supply) | (low7 gt 0.7*supply & high7 lt 0.3*supply)
let right = (win2 gt 0.7*supply) & (win3 gt 0.7*supply) & (win4 gt 0.7*supply) & (win5 gt 0.7*supply) & losers
let settled = parted6 & parted7
let fstop = 1/(2*tint)
let fstart = fstop/1e6
let fend = fstop*1.000001
set fstop = "$&fstop"
set fstart = "$&fstart"
set fend = "$&fend"

if right & settled
  * Hold the static case of mid-integration, clock high and inputs at VCM
  alter vhp dc = vp
  alter vhq dc = vq
  alter vhx dc = vx
  alter vhy dc = vy
  alter rp = 1
  alter rq = 1
  alter rx = 1
  alter ry = 1
  alter vclk dc = supply

  * Integrate the input-referred noise over six decades up to 1/(2 Tint)
  noise v(xdut.p, xdut.q) vd dec 20 $fstart $fend
  let noise_lsb = inoise_total/tran1.lsb_v
  print noise_lsb
  setplot tran1
  print tint_ns rising_ns falling_ns small_ns energy_pj clock_ff decision_ns
else
  if right
    echo "Error: comparator bench: at the smallest input VALID rose before the outputs had parted"
  else
    echo "Error: comparator bench: a 0.5 LSB input was decided the wrong way or its outputs had not parted"
  end
end
.endc
.end
