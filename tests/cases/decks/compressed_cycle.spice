* One compressed cycle of the planned adc bench
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 27
.param vdd=1.8
.include build/sar10/reference.spice
.include build/extracted/cdac.spice
.include build/extracted/comparator.spice

.param trise=100p thigh=72.2n tlow=5n
.param period={thigh+tlow}
.param ttrack=1n
.param tsample={ttrack+114n}
.param tcode={tsample+2n}
.param tread={tsample+period/2}
.csparam stop_time={tread} lsb_volts={2*vref/2**bits}

* Tone of -0.5 dBFS at 61/128 MHz, crossing VCM at the sample instant; the previous sample converts to code 440
.param vcm={vdd/2} amplitude={vref/2*10**(-0.5/20)} tone=476.5625k
Vinp inp 0 sin({vcm} {amplitude} {tone} 0 0 {-360*tone*tsample})
Vinn inn 0 sin({vcm} {-amplitude} {tone} 0 0 {-360*tone*tsample})

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vtops tops 0 pwl(0 {vdd} {tsample} {vdd} {tsample+trise} 0)
Stopp topp cm tops 0 tswitch
Stopn topn cm tops 0 tswitch
.model tswitch sw vt={vdd/2} vh=0 ron=300 roff=1e12

* Plates: code 440, the input from 1 ns to 2 ns after the start edge, then code 512
Vtrack track 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 1 {tcode} 1 {tcode+trise} 0)
Vcp9 cp9 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdp9 dp9 0 v=v(inp)*v(track)+v(cp9)
Vcp8 cp8 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp8 dp8 0 v=v(inp)*v(track)+v(cp8)
Vcp7 cp7 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp7 dp7 0 v=v(inp)*v(track)+v(cp7)
Vcp6 cp6 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp6 dp6 0 v=v(inp)*v(track)+v(cp6)
Vcp5 cp5 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp5 dp5 0 v=v(inp)*v(track)+v(cp5)
Vcp4 cp4 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp4 dp4 0 v=v(inp)*v(track)+v(cp4)
Vcp3 cp3 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp3 dp3 0 v=v(inp)*v(track)+v(cp3)
Vcp2 cp2 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp2 dp2 0 v=v(inp)*v(track)+v(cp2)
Vcp1 cp1 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp1 dp1 0 v=v(inp)*v(track)+v(cp1)
Vcp0 cp0 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdp0 dp0 0 v=v(inp)*v(track)+v(cp0)
Vcpt cpt 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdpt dpt 0 v=v(inp)*v(track)+v(cpt)
Vcn9 cn9 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdn9 dn9 0 v=v(inn)*v(track)+v(cn9)
Vcn8 cn8 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn8 dn8 0 v=v(inn)*v(track)+v(cn8)
Vcn7 cn7 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn7 dn7 0 v=v(inn)*v(track)+v(cn7)
Vcn6 cn6 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn6 dn6 0 v=v(inn)*v(track)+v(cn6)
Vcn5 cn5 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn5 dn5 0 v=v(inn)*v(track)+v(cn5)
Vcn4 cn4 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn4 dn4 0 v=v(inn)*v(track)+v(cn4)
Vcn3 cn3 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn3 dn3 0 v=v(inn)*v(track)+v(cn3)
Vcn2 cn2 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn2 dn2 0 v=v(inn)*v(track)+v(cn2)
Vcn1 cn1 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn1 dn1 0 v=v(inn)*v(track)+v(cn1)
Vcn0 cn0 0 pwl(0 {vref} {ttrack} {vref} {ttrack+trise} 0 {tcode} 0 {tcode+trise} {vref})
Bdn0 dn0 0 v=v(inn)*v(track)+v(cn0)
Vcnt cnt 0 pwl(0 0 {ttrack} 0 {ttrack+trise} 0 {tcode} 0 {tcode+trise} 0)
Bdnt dnt 0 v=v(inn)*v(track)+v(cnt)

* Drivers of 300 ohm, one for every bottom-plate net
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

Xcdac topp topn bp9_0 bp9_1 bp9_2 bp9_3 bp9_4 bp9_5 bp9_6 bp9_7 bp8_0 bp8_1 bp8_2 bp8_3 bp7_0 bp7_1 bp6_0
+ bp5 bp4 bp3 bp2 bp1 bp0 bpt bn9_0 bn9_1 bn9_2 bn9_3 bn9_4 bn9_5 bn9_6 bn9_7 bn8_0 bn8_1 bn8_2 bn8_3
+ bn7_0 bn7_1 bn6_0 bn5 bn4 bn3 bn2 bn1 bn0 bnt vss cdac

* Comparator held in reset
Vclk clk 0 0
Vfdir fdir 0 0
Vfine fine 0 0
Xdut vdd vss clk topp topn outp outn valid vss vss vss fdir fine fine fine fine comparator
Cp outp 0 10f
Cn outn 0 10f

.nodeset v(xdut.lt0)={vdd/18} v(xdut.lt1)={vdd/18} v(xdut.lt2)={vdd/18} v(xdut.lt3)={vdd/18} v(xdut.lt4)={vdd/18} v(xdut.lt5)={vdd/18} v(xdut.lt6)={vdd/18} v(xdut.lt7)={vdd/18} v(xdut.lt8)={vdd/18} v(xdut.lt9)={vdd/18} v(xdut.lt10)={vdd/18} v(xdut.lt11)={vdd/18} v(xdut.lt12)={vdd/18} v(xdut.lt13)={vdd/18} v(xdut.lt14)={vdd/18} v(xdut.lt15)={vdd/18} v(xdut.lt16)={vdd/18} v(xdut.lt17)={vdd/18} v(xdut.lt18)={vdd/18} v(xdut.lt19)={vdd/18} v(xdut.lt20)={vdd/18} v(xdut.lt21)={vdd/18} v(xdut.lt22)={vdd/18} v(xdut.lt23)={vdd/18} v(xdut.lt24)={vdd/18} v(xdut.lt25)={vdd/18} v(xdut.lt26)={vdd/18} v(xdut.lt27)={vdd/18} v(xdut.lt28)={vdd/18} v(xdut.lt29)={vdd/18} v(xdut.lt30)={vdd/18}
.option rshunt=1e12

.control
set num_threads=1
if $?max_step
  echo "compressed_cycle: largest step $max_step"
  tran 10p $&stop_time 0 $max_step
else
  echo "compressed_cycle: step set by the truncation error alone"
  tran 10p $&stop_time 0 $&stop_time
end
rusage time
let points = length(time)
let last = points - 1
let held_lsb = (v(topp)[last] - v(topn)[last])/lsb_volts
meas tran sampled_p find v(inp) at=115n
meas tran sampled_n find v(inn) at=115n
let input_lsb = (sampled_p - sampled_n)/lsb_volts
print points held_lsb input_lsb
.endc
.end
