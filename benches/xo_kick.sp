xo_kick: xo_core at code 15 with the pin loads, motional arm removed, 100 mV differential kick, 2 us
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

* KICK
* 0.34 pC across about 3.4 pF moves the pins by about 100 mV. The step actually made is measured.
ik xtal_n xtal_p dc 0 pulse(0 0.34m 20n 0.1n 0.1n 1n 10u)

.control
tran 0.5n 2u 0 0.5n
let vd = v(xtal_p) - v(xtal_n)
meas tran vd0 avg vd from=10n to=20n
meas tran vdk max vd from=21n to=23n
meas tran vdset avg vd from=1.98u to=2u

* largest deviation over the last quarter, in percent of the kick
let dev = abs(vd - vdset)
meas tran devmax max dev from=1.5u to=2u
let kick = vdk - vd0
let res = 100 * devmax / kick
let kmv = 1000 * kick
echo "kick_mv = $&kmv"
echo "residual_pct = $&res"
.endc
.end
