Comparator noise, decision time and memory
* The clock is high for 72.2 ns and low for 5 ns, as at the fastest clock of the trim window.
* The input takes -0.5, +0.5, +0.5, -0.5 and -0.5 LSB in the first five periods, so a timed decision follows one
* of each sign, and then +0.001 and -0.001 LSB, where the latch is slow to part its outputs.
* The memory case then finds the trip point after eight decisions of each sign, at the full fine count in each
* direction, with its own transients.

* vref and bits come from the sizer's reference.spice, which the simulator's header includes
.param lsb={2*vref/2**bits}
.csparam lsb_volts={lsb}
.param trise=100p tstart=5n thigh=72.2n tlow=5n
.param period={thigh+tlow}
.param small=0.001
* Move the input in the middle of each reset
.param t1={tstart+period-tlow/2}
* The memory case's input: hist for the first periods, then test; drive turns the first case's input off
.param drive=1 hist=0 test=0 periods=8
.param tlast={tstart+periods*period-tlow/2}
.csparam bench_start={tstart} bench_period={period} bench_vdd={vdd} bench_high={thigh}
* Fine code: direction and the full count on every bit, zero for the first case
.param dir_bit=0 count_bits=0
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vd d m dc 0 ac 1 pwl(0 {-drive*lsb/2} {t1} {-drive*lsb/2} {t1+trise} {drive*lsb/2}
+ {t1+2*period} {drive*lsb/2} {t1+2*period+trise} {-drive*lsb/2}
+ {t1+4*period} {-drive*lsb/2} {t1+4*period+trise} {drive*small*lsb}
+ {t1+5*period} {drive*small*lsb} {t1+5*period+trise} {-drive*small*lsb})
Vm m 0 dc 0 pwl(0 {hist} {tlast} {hist} {tlast+trise} {test})
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
Vclk clk 0 dc 0 pulse(0 {vdd} {tstart} {trise} {trise} {thigh-trise} {period})
Vfdir fdir 0 {dir_bit*vdd}
Vfine fine 0 {count_bits*vdd}
* The coarse code is held at zero, so no auxiliary device conducts, and at fine code zero both bodies sit at the
* ladder's middle tap. inuvar size writes this line for the cell's ports when it runs the bench (comparator.bench_deck).
Xdut vdd vss clk inp inn outp outn valid vss vss vss fdir fine fine fine fine comparator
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

* Vectors of the memory case, made in the constant plot so that they outlast each transient
let memory_lsb = 0
let lsb_m = 0
let direction_now = 0
let rest_trip = 0
let history = 0
let trip_after = 0
let shift_lsb = 0
let lo = 0
let hi = 0
let mid = 0
let halving = 0
let last_point = 0
let decision = 0
let stop_time = 0
let hist_v = 0
let check_time = 0
let low_end = 0
let high_end = 0
let hist_p = 0
let hist_n = 0
let rest_lsb = 0
let after_high_lsb = 0
let after_low_lsb = 0
let narrow = 0
let searching = 0
let halvings = 0
let first_low = 0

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

* Memory: a timestep of up to 2 ns with trtol=1 gives the trip points of 200 ps steps within 0.002 LSB at tt, where
* 1 ns steps at the default trtol moved each by 0.2 LSB and the two histories' apart by 0.4 LSB. A reset drops the
* option, so it follows every reset.
destroy all
let lsb_m = lsb_volts
foreach direction 1 0
  alterparam dir_bit = $direction
  alterparam count_bits = 1
  alterparam drive = 0

  * Trip point of one decision from rest, which places the histories' inputs. Each decision has the clock's
  * high phase to resolve, as in a conversion.
  alterparam periods = 0
  alterparam hist = 0
  let stop_time = bench_start + bench_high - 1n
  let lo = -12*lsb_m
  let hi = 12*lsb_m
  let low_end = lo
  let high_end = hi
  let halving = 0
  while halving < 10
    let mid = (lo + hi)/2
    alterparam test = $&mid
    reset
    option trtol=1
    tran 20p $&stop_time 0 2n
    let last_point = length(time) - 1
    if v(valid)[last_point] < bench_vdd/2
      echo "Error: comparator bench: a decision of the memory case did not resolve"
      quit
    end
    let decision = v(outp)[last_point] gt v(outn)[last_point]
    if decision
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let halving = halving + 1
  end
  let rest_trip = (lo + hi)/2
  if rest_trip - low_end < 0.05*lsb_m | high_end - rest_trip < 0.05*lsb_m
    echo "Error: comparator bench: the trip point at the full fine count lies outside 12 LSB"
    quit
  end

  * After eight decisions of each sign, 4 LSB past the trip point from rest
  alterparam periods = 8
  let stop_time = bench_start + 8*bench_period + bench_high - 1n
  let check_time = bench_start + 7*bench_period + bench_high - 1n
  foreach sign 1 -1
    let hist_v = rest_trip + $sign*4*lsb_m
    alterparam hist = $&hist_v

    * The second history's trip point lies near the first's, so its search starts from a bracket a quarter of
    * an LSB wide on the first one's grid, which saves two of its seven transients, and widens to the first one's
    * bracket when the trip point lies at an end
    let narrow = $sign lt 0
    let searching = 1
    while searching
      if narrow
        let lo = first_low - 0.125*lsb_m
        let hi = first_low + 0.125*lsb_m
        let halvings = 5
      else
        let lo = rest_trip - 0.5*lsb_m
        let hi = rest_trip + 0.5*lsb_m
        let halvings = 7
      end
      let low_end = lo
      let high_end = hi
      let halving = 0
      while halving < halvings
        let mid = (lo + hi)/2
        alterparam test = $&mid
        reset
        option trtol=1
        tran 20p $&stop_time 0 2n
        let last_point = length(time) - 1
        meas tran hist_p find v(outp) at=$&check_time
        meas tran hist_n find v(outn) at=$&check_time
        if (hist_p gt hist_n) <> ($sign gt 0)
          echo "Error: comparator bench: the eighth decision of the memory case's history had the wrong sign"
          quit
        end
        if v(valid)[last_point] < bench_vdd/2
          echo "Error: comparator bench: a decision of the memory case did not resolve"
          quit
        end
        let decision = v(outp)[last_point] gt v(outn)[last_point]
        if decision
          let hi = mid
        else
          let lo = mid
        end
        destroy all
        let halving = halving + 1
      end
      let trip_after = (lo + hi)/2
      let searching = 0
      if trip_after - low_end < 0.01*lsb_m | high_end - trip_after < 0.01*lsb_m
        if narrow
          let narrow = 0
          let searching = 1
        else
          echo "Error: comparator bench: the trip point after the history lies 0.5 LSB or more from the one from rest"
          quit
        end
      end
    end
    if $sign > 0
      let history = trip_after
      let first_low = lo
    end
  end
  let shift_lsb = abs(trip_after - history)/lsb_m
  let rest_lsb = rest_trip/lsb_m
  let after_high_lsb = history/lsb_m
  let after_low_lsb = trip_after/lsb_m
  echo "comparator bench: memory at fine direction $direction: trip $&rest_lsb LSB from rest, $&after_high_lsb LSB after high decisions, $&after_low_lsb LSB after low ones"
  if shift_lsb > memory_lsb
    let memory_lsb = shift_lsb
  end
end
print memory_lsb
.endc
.end
