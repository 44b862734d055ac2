Comparator noise and decision time
* The clock is high for 72.2 ns and low for 5 ns, as at the fastest clock of the trim window.
* The input is -0.5 LSB, then +0.5 LSB, then -0.5 LSB, so each timed decision follows one of the other sign.

.param lsb={2*vdd/1024}
.param vbody=0.1
.param trise=100p tstart=5n thigh=72.2n tlow=5n
.param period={thigh+tlow}
.param tswitch={tstart+period-tlow/2}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vd d 0 dc 0 ac 1 pwl(0 {-lsb/2} {tswitch} {-lsb/2} {tswitch+trise} {lsb/2}
+ {tswitch+period} {lsb/2} {tswitch+period+trise} {-lsb/2})
Ep inp cm d 0 0.5
En inn cm d 0 -0.5
Vbody body 0 {vbody}
Vclk clk 0 dc 0 pulse(0 {vdd} {tstart} {trise} {trise} {thigh-trise} {period})
Xdut vdd vss clk inp inn outp outn valid body body comparator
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

.control
set num_threads=1

* Run three periods
tran 10p 240n
let supply = v(vdd)[0]
let half = supply/2
let lsb_v = 2*supply/1024

* Take the integration time from the first period, on the common mode of the integration nodes
let common = (v(xdut.p) + v(xdut.q))/2
meas tran edge1 when v(clk)=half rise=1
meas tran dropped when common=supply*0.7 fall=1
let tint = dropped - edge1
let middle = edge1 + tint/2
meas tran vp find v(xdut.p) at=middle
meas tran vq find v(xdut.q) at=middle
meas tran vx find v(xdut.x) at=middle
meas tran vy find v(xdut.y) at=middle

* Time each decision from the clock edge to VALID, and check its sign
meas tran edge2 when v(clk)=half rise=2
meas tran valid2 when v(valid)=half rise=2
meas tran high2 find v(outp) at=valid2
meas tran edge3 when v(clk)=half rise=3
meas tran valid3 when v(valid)=half rise=3
meas tran high3 find v(outn) at=valid3
let rising_ns = (valid2 - edge2)*1e9
let falling_ns = (valid3 - edge3)*1e9
let decision_ns = max(rising_ns, falling_ns)
let tint_ns = tint*1e9
let fstop = 1/(2*tint)
set fstop = "$&fstop"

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

* Integrate the input-referred noise up to 1/(2 Tint), from 1 kHz so the flicker noise of a record of a few ms counts
noise v(xdut.p, xdut.q) vd dec 20 1k $fstop
let noise_lsb = inoise_total/tran1.lsb_v
print noise_lsb
setplot tran1
print tint_ns rising_ns falling_ns
if high2 > half & high3 > half
  print decision_ns
else
  echo "Error: comparator bench: a 0.5 LSB input was decided the wrong way"
end
.endc
.end
