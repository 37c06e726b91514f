xo: xo_core negative resistance at code 15 with the whole circuit's pin loads
vdd vdd 0 {vdd}
xb vdd 0 nbias pbias bias
xdut xtal_p xtal_n vdd vdd vdd vdd nbias vdd 0 xo_core

* PIN LOADS
* The blocks that hang on the pins in the whole circuit, with the crystal's 8 pF from each pin.
* Its motional arm is left off. The filter behind the driver moves rneg_ohm by about 0.2 ohm, so
* the driver sees only its output wires.
xdetector xtal_p xtal_n trip over nbias pbias vdd 0 detector
xdriver xtal_p xtal_n outp outn nbias pbias vdd 0 driver
xlimiter_ref xtal_p ref_clk vdd 0 limiter_ref
cp xtal_p 0 8p
cn xtal_n 0 8p

* WIRING
* the top cell's estimates for the pins and the driver outputs
cwire_xtal_p xtal_p 0 20f
cwire_xtal_n xtal_n 0 20f
cwire_outp outp 0 10f
cwire_outn outn 0 10f
ctrip trip 0 5f
cover over 0 5f
cref ref_clk 0 5f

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
