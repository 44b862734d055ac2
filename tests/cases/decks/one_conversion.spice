* One conversion of the extracted comparator and array

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8

* Include the sizer's reference and the extracted cells. The paths are relative to the repository's root, so
* ngspice must be started there.
.include build/sar10/reference.spice
.include build/extracted/cdac.spice
.include build/extracted/comparator.spice

* Set the timing of the fastest clock
.param trise=100p thigh=72.2n tlow=5n
.param period={thigh+tlow}
.param ttrack=1n
.param tsample={period/2}
.param tcode={tsample+2n}
.param tstop={11*period}

* Move the bottom plates 43 ns after each rising edge, the decision limit of 40 ns plus 3 ns of logic
.param tlogic=43n
.param tdec1={1*period+tlogic} tdec2={2*period+tlogic} tdec3={3*period+tlogic} tdec4={4*period+tlogic}
.param tdec5={5*period+tlogic} tdec6={6*period+tlogic} tdec7={7*period+tlogic} tdec8={8*period+tlogic}
.param tdec9={9*period+tlogic} tdec10={10*period+tlogic}
.csparam stop_time={tstop} clock_period={period} supply={vdd}

* Place the input in the middle of code 700
.param lsb={2*vref/2**bits}
.param vcm={vdd/2}
.param vin={(700-511)*lsb}
.param vinp={vcm+vin/2} vinn={vcm-vin/2}
.csparam lsb_volts={lsb}

* Supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}

* Hold the top plates on VCM until the start edge
Vtops tops 0 pwl(0 {vdd} {tsample} {vdd} {tsample+trise} 0)
Stopp topp cm tops 0 tswitch
Stopn topn cm tops 0 tswitch
.model tswitch sw vt={vdd/2} vh=0 ron=300 roff=1e12

* Drive the bottom plates from the last code (700) to the input at 1 ns, to code 512 2 ns after the start
* edge, then to the trials 768, 640, 704, 672, 688, 696, 700, 702 and 701 and the final code 700
Vdp9 dp9 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} {vref})
Vdp8 dp8 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec1} 0 {tdec1+trise} {vref} {tdec2} {vref} {tdec2+trise} 0)
Vdp7 dp7 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec2} 0 {tdec2+trise} {vref})
Vdp6 dp6 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec3} 0 {tdec3+trise} {vref} {tdec4} {vref} {tdec4+trise} 0)
Vdp5 dp5 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec4} 0 {tdec4+trise} {vref})
Vdp4 dp4 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec5} 0 {tdec5+trise} {vref})
Vdp3 dp3 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec6} 0 {tdec6+trise} {vref})
Vdp2 dp2 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec7} 0 {tdec7+trise} {vref})
Vdp1 dp1 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec8} 0 {tdec8+trise} {vref} {tdec9} {vref} {tdec9+trise} 0)
Vdp0 dp0 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0 {tdec9} 0 {tdec9+trise} {vref} {tdec10} {vref} {tdec10+trise} 0)
Vdpt dpt 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinp} {tcode} {vinp} {tcode+trise} 0)
Vdn9 dn9 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} 0)
Vdn8 dn8 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec1} {vref} {tdec1+trise} 0 {tdec2} 0 {tdec2+trise} {vref})
Vdn7 dn7 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec2} {vref} {tdec2+trise} 0)
Vdn6 dn6 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec3} {vref} {tdec3+trise} 0 {tdec4} 0 {tdec4+trise} {vref})
Vdn5 dn5 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec4} {vref} {tdec4+trise} 0)
Vdn4 dn4 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec5} {vref} {tdec5+trise} 0)
Vdn3 dn3 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec6} {vref} {tdec6+trise} 0)
Vdn2 dn2 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec7} {vref} {tdec7+trise} 0)
Vdn1 dn1 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec8} {vref} {tdec8+trise} 0 {tdec9} 0 {tdec9+trise} {vref})
Vdn0 dn0 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} {vref} {tdec9} {vref} {tdec9+trise} 0 {tdec10} 0 {tdec10+trise} {vref})
Vdnt dnt 0 pwl(0 0 {ttrack} 0 {ttrack+trise} {vinn} {tcode} {vinn} {tcode+trise} 0)

* Drivers of 300 ohm
Rp9_0 dp9 bp9_0 300
Rp9_1 dp9 bp9_1 300
Rp9_2 dp9 bp9_2 300
Rp9_3 dp9 bp9_3 300
Rp9_4 dp9 bp9_4 300
Rp9_5 dp9 bp9_5 300
Rp9_6 dp9 bp9_6 300
Rp9_7 dp9 bp9_7 300
Rp8_0 dp8 bp8_0 300
Rp8_1 dp8 bp8_1 300
Rp8_2 dp8 bp8_2 300
Rp8_3 dp8 bp8_3 300
Rp7_0 dp7 bp7_0 300
Rp7_1 dp7 bp7_1 300
Rp6_0 dp6 bp6_0 300
Rp5 dp5 bp5 300
Rp4 dp4 bp4 300
Rp3 dp3 bp3 300
Rp2 dp2 bp2 300
Rp1 dp1 bp1 300
Rp0 dp0 bp0 300
Rpt dpt bpt 300
Rn9_0 dn9 bn9_0 300
Rn9_1 dn9 bn9_1 300
Rn9_2 dn9 bn9_2 300
Rn9_3 dn9 bn9_3 300
Rn9_4 dn9 bn9_4 300
Rn9_5 dn9 bn9_5 300
Rn9_6 dn9 bn9_6 300
Rn9_7 dn9 bn9_7 300
Rn8_0 dn8 bn8_0 300
Rn8_1 dn8 bn8_1 300
Rn8_2 dn8 bn8_2 300
Rn8_3 dn8 bn8_3 300
Rn7_0 dn7 bn7_0 300
Rn7_1 dn7 bn7_1 300
Rn6_0 dn6 bn6_0 300
Rn5 dn5 bn5 300
Rn4 dn4 bn4 300
Rn3 dn3 bn3 300
Rn2 dn2 bn2 300
Rn1 dn1 bn1 300
Rn0 dn0 bn0 300
Rnt dnt bnt 300

* Both arrays
Xcdac topp topn bp9_0 bp9_1 bp9_2 bp9_3 bp9_4 bp9_5 bp9_6 bp9_7 bp8_0 bp8_1 bp8_2 bp8_3 bp7_0 bp7_1 bp6_0
+ bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9_0 bn9_1 bn9_2 bn9_3 bn9_4 bn9_5 bn9_6 bn9_7 bn8_0 bn8_1 bn8_2 bn8_3
+ bn7_0 bn7_1 bn6_0 bn5 bn4 bn3 bn2 bn1 bn0 bnt vss cdac

* Reset the comparator until the first rising edge, half a period after the start edge
Vclk clk 0 pulse(0 {vdd} {period} {trise} {trise} {thigh-trise} {period})
Vfdir fdir 0 0
Vfine fine 0 0
Xdut vdd vss clk topp topn outp outn valid vss vss vss fdir fine fine fine fine comparator
Cp outp 0 10f
Cn outn 0 10f

* Start the trim ladder's taps near the middle tap, as the comparator bench does, to avoid false roots
.nodeset v(xdut.lt0)={vdd/18} v(xdut.lt1)={vdd/18} v(xdut.lt2)={vdd/18} v(xdut.lt3)={vdd/18} v(xdut.lt4)={vdd/18} v(xdut.lt5)={vdd/18} v(xdut.lt6)={vdd/18} v(xdut.lt7)={vdd/18} v(xdut.lt8)={vdd/18} v(xdut.lt9)={vdd/18} v(xdut.lt10)={vdd/18} v(xdut.lt11)={vdd/18} v(xdut.lt12)={vdd/18} v(xdut.lt13)={vdd/18} v(xdut.lt14)={vdd/18} v(xdut.lt15)={vdd/18} v(xdut.lt16)={vdd/18} v(xdut.lt17)={vdd/18} v(xdut.lt18)={vdd/18} v(xdut.lt19)={vdd/18} v(xdut.lt20)={vdd/18} v(xdut.lt21)={vdd/18} v(xdut.lt22)={vdd/18} v(xdut.lt23)={vdd/18} v(xdut.lt24)={vdd/18} v(xdut.lt25)={vdd/18} v(xdut.lt26)={vdd/18} v(xdut.lt27)={vdd/18} v(xdut.lt28)={vdd/18} v(xdut.lt29)={vdd/18} v(xdut.lt30)={vdd/18}
.option rshunt=1e12

.control
set num_threads=1

* Take the largest step from -D max_step. Without it the stop time is given as the largest step, because
* ngspice otherwise caps the step at TSTEP (10 ps here).
if $?max_step
  echo "one_conversion: transient of eleven periods, largest step $max_step"
  tran 10p $&stop_time 0 $max_step
else
  echo "one_conversion: transient of eleven periods, step set by the truncation error alone"
  tran 10p $&stop_time 0 $&stop_time
end

* Count processor time and time points
rusage time
let points = length(time)
print points

* Read each decision as VALID rises; a kept bit leaves TOPP below TOPN
compose expected values 0 1 0 1 0 0 0 0 1 1
let half = supply/2
let wrong = 0
let decision = 0
let delay_ns = 0
let slowest_ns = 0
let edge = 0
let residue_lsb = 0
let k = 1
while k <= 10
  let edge = k*clock_period
  let valid_at = -1
  meas tran valid_at when v(valid)=half rise=$&k
  meas tran high_at find v(outp) at=valid_at
  meas tran low_at find v(outn) at=valid_at
  meas tran plate_p find v(topp) at=$&edge
  meas tran plate_n find v(topn) at=$&edge
  if valid_at < 0
    echo "Error: one_conversion: VALID did not rise for decision $&k"
    let wrong = wrong + 1
  end
  let decision = high_at gt low_at
  let delay_ns = (valid_at - edge)*1e9
  let residue_lsb = (plate_p - plate_n)/lsb_volts
  echo "one_conversion: decision $&k is $&decision after $&delay_ns ns, top plates $&residue_lsb LSB apart at the edge"
  if decision <> expected[k-1]
    let wrong = wrong + 1
  end
  if delay_ns > slowest_ns
    let slowest_ns = delay_ns
  end
  let k = k + 1
end
print wrong slowest_ns
if wrong > 0
  echo "Error: one_conversion: $&wrong decisions differ from the code sequence of input code 700"
  quit 1
end
.endc
.end
