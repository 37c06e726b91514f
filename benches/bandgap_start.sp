bandgap_start: start-up of the detector's bandgap from a 1 us supply ramp and from a dead state
* Circuit a gets its supply over 1 us. Circuit b starts with its supply up and every node at 0 V.
va vdda 0 pwl(0 0 1u {vdd})
vb vddb 0 {vdd}

* CIRCUIT A
xba vdda 0 nbiasa pbiasa bias
xda pina pina tripa overa nbiasa pbiasa vdda 0 detector
rpa1 vdda pina 100k
rpa2 pina 0 100k
xprobea senseda xda.vg vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsensea senseda 0 0.4

* CIRCUIT B
xbb vddb 0 nbiasb pbiasb bias
xdb pinb pinb tripb overb nbiasb pbiasb vddb 0 detector
rpb1 vddb pinb 100k
rpb2 pinb 0 100k
xprobeb sensedb xdb.vg vddb vddb sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsenseb sensedb 0 0.4

.control
tran 2n 30u 0 10n uic
* each probe copies the reference current of its bandgap
let ia = i(vsensea)
let ib = i(vsenseb)
meas tran finala avg ia from=29u to=30u
meas tran finalb avg ib from=29u to=30u
let erra = abs(ia / finala - 1)
let errb = abs(ib / finalb - 1)
meas tran starta when erra=0.01 cross=last
meas tran startb when errb=0.01 cross=last
let ramp_us = 1e6 * starta
let dead_us = 1e6 * startb
let ref_ua = 1e6 * finala
echo "reference_ua = $&ref_ua"
echo "startup_ramp_us = $&ramp_us"
echo "startup_dead_us = $&dead_us"
.endc
.end
