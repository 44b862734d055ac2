* Comparator stand-in

* memory is the shift of the trip point, in volts, between a history of high decisions and one of low decisions.
* Node voltages are taken from ground, where the bench holds VSS, and the coarse trim is left out, since the bench
* holds it at zero.
.subckt comparator VDD VSS CLK INP INN OUTP OUTN VALID CSIGN CMAG0 CMAG1 FDIR FINE0 FINE1 FINE2 FINE3 memory=0
.param ihalf=33.75u cint=75f gm=1m rnoise=40k trimstep=0.5m
.param ccommon=10f cdiff=1n tlatch=0.15n gain=4 vlatch=0.95 treset=0.15n slew=3g
.param vswing=0.08 vparted=0.25 rvalid=30k cvalid=5f clast=100f tlast=1n

* Buffer the clock and share it between integration and reset
Eclki clki vss clk vss 1
Bintegrate integrate 0 v = min(max(2*v(clki)/v(vdd) - 0.5, 0), 1)
Breset reset 0 v = min(max(1 - 4*v(clki)/v(vdd), 0), 1)

* Add the pair's noise, the fine trim and the memory to the input
Rnoise noise vss {rnoise}
Bdirection direction 0 v = 2*v(fdir)/v(vdd) - 1
Bcount count 0 v = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3))/v(vdd)
Binput input 0 v = v(inp) - v(inn) + v(noise) + trimstep*v(direction)*v(count) + memory/2*v(last)

* Integrate on P and Q, which fall from VDD while CLK is high
Cp p vss {cint}
Cq q vss {cint}
Bp 0 p i = -v(integrate)*(ihalf + gm/2*v(input))*min(max(v(p)/0.05, 0), 1) + v(reset)*(v(vdd) - v(p))*cint/treset
Bq 0 q i = -v(integrate)*(ihalf - gm/2*v(input))*min(max(v(q)/0.05, 0), 1) + v(reset)*(v(vdd) - v(q))*cint/treset

* Regenerate once the integration nodes have fallen by vlatch
* The latch's common mode and difference are states of their own, and x and y follow from them. In a version of
* this stand-in with x and y as the states, the memory case's 2 ns steps at trtol=1 flipped decisions within 0.1 LSB
* of the trip point, because ngspice holds each capacitor's truncation error to a share of its own charge, which
* the common mode sets there.
Bspan span 0 v = v(vdd) - (v(p) + v(q))/2
Blatch latch 0 v = v(integrate)*min(max((v(span) - vlatch)/0.04 + 0.5, 0), 1)
Bregenerate regenerate 0 v = v(span)*tanh(gain/2*v(difference)/(v(span) + 1u))
Bcommonreset commonreset 0 v = slew*tanh((v(vdd) - v(common))/(slew*treset))
Bdifferencereset differencereset 0 v = slew*tanh(v(difference)/(slew*treset))
Ccommon common vss {ccommon}
Cdifference difference vss {cdiff}
Bcommon 0 common i = v(latch)*ccommon/tlatch*(v(vdd) - v(span)/2 - v(common)) + v(reset)*ccommon*v(commonreset)
Bdifference 0 difference i = v(latch)*cdiff/tlatch*((v(p) - v(q))/2 + v(regenerate) - v(difference)) - v(reset)*cdiff*v(differencereset)
Ex x common difference vss 0.5
Ey y common difference vss -0.5

* Drive the outputs and VALID
Boutp outp 0 v = v(vdd)*min(max((v(vdd)/2 - v(x))/vswing + 0.5, 0), 1)
Boutn outn 0 v = v(vdd)*min(max((v(vdd)/2 - v(y))/vswing + 0.5, 0), 1)
Bparted parted 0 v = v(vdd)*min(max((abs(v(outp) - v(outn)) - vparted)/vswing + 0.5, 0), 1)
Rvalid parted valid {rvalid} noisy=0
Cvalid valid vss {cvalid}

* Hold the last decision, +1 or -1, taken while the outputs are parted
Clast last vss {clast}
Blast 0 last i = clast/tlast*min(max((abs(v(outp) - v(outn))/v(vdd) - 0.95)*40, 0), 1)*(min(max((v(outp) - v(outn))*5, -1), 1) - v(last))

* Give the trim ladder's taps, which the bench's .nodeset names, since ngspice stops on a nodeset of a missing node
Rlt0 lt0 vss 1meg noisy=0
Rlt1 lt1 vss 1meg noisy=0
Rlt2 lt2 vss 1meg noisy=0
Rlt3 lt3 vss 1meg noisy=0
Rlt4 lt4 vss 1meg noisy=0
Rlt5 lt5 vss 1meg noisy=0
Rlt6 lt6 vss 1meg noisy=0
Rlt7 lt7 vss 1meg noisy=0
Rlt8 lt8 vss 1meg noisy=0
Rlt9 lt9 vss 1meg noisy=0
Rlt10 lt10 vss 1meg noisy=0
Rlt11 lt11 vss 1meg noisy=0
Rlt12 lt12 vss 1meg noisy=0
Rlt13 lt13 vss 1meg noisy=0
Rlt14 lt14 vss 1meg noisy=0
Rlt15 lt15 vss 1meg noisy=0
Rlt16 lt16 vss 1meg noisy=0
Rlt17 lt17 vss 1meg noisy=0
Rlt18 lt18 vss 1meg noisy=0
Rlt19 lt19 vss 1meg noisy=0
Rlt20 lt20 vss 1meg noisy=0
Rlt21 lt21 vss 1meg noisy=0
Rlt22 lt22 vss 1meg noisy=0
Rlt23 lt23 vss 1meg noisy=0
Rlt24 lt24 vss 1meg noisy=0
Rlt25 lt25 vss 1meg noisy=0
Rlt26 lt26 vss 1meg noisy=0
Rlt27 lt27 vss 1meg noisy=0
Rlt28 lt28 vss 1meg noisy=0
Rlt29 lt29 vss 1meg noisy=0
Rlt30 lt30 vss 1meg noisy=0
.ends
