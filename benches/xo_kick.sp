xo_kick: xo_core at code 15, motional arm removed, 100 mV differential kick, 2 us
vdd vdd 0 {vdd}
xb vdd 0 nbias pbias bias
xdut xtal_p xtal_n vdd vdd vdd vdd nbias vdd 0 xo_core
cp xtal_p 0 8p
cn xtal_n 0 8p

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
