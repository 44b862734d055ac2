* res_xhigh_po body against temperature, kit model and plain resistor
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt

* Bias the kit's 0.35 um cell and a plain resistor with the card's body coefficients
V1 a 0 1
X1 a 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=20
V2 b 0 1
R2 b 0 100k tc1=-1.47e-3 tc2=2.7e-6

.control
set num_threads=1
foreach t -40 27 125
  option temp = $t
  op
  let r_kit = 1 / abs(i(v1))
  let r_plain = 1 / abs(i(v2))
  echo temp = $t
  print r_kit r_plain
end
.endc
.end
