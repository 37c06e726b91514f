xo: xo_core negative resistance at code 15 with the crystal's 4 pF load
vdd vdd 0 {vdd}
xb vdd 0 nbias pbias bias
xdut xtal_p xtal_n vdd vdd vdd vdd nbias vdd 0 xo_core

* PIN LOAD
* The crystal's 8 pF from each pin stays, its motional arm does not.
cp xtal_p 0 8p
cn xtal_n 0 8p
iin xtal_n xtal_p dc 0 ac 1

.control
op
let vcm = (v(xtal_p) + v(xtal_n)) / 2
echo "pin_cm_v = $&vcm"
let idd = -1e6 * i(vdd)
echo "idd_ua = $&idd"

* impedance across the pins at series resonance
ac lin 3 49.86e6 49.88e6
let z = v(xtal_p) - v(xtal_n)
let rn = -real(z[1])
let xn = imag(z[1])
echo "rneg_ohm = $&rn"
echo "xin_ohm = $&xn"
.endc
.end
