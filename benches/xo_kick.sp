xo_kick: xo_core at code 15, motional arm removed, 100 mV differential kick, 2 us
* The pins keep the crystal's 8 pF to vss. A 1 ns current pulse across the pins moves the
* differential voltage by about 100 mV (0.4 pC into about 4 pF); the kick is measured as the
* differential step it actually made. residual_pct is the largest differential deviation from
* the settled value (the mean of the last 20 ns) over the last quarter of the run, in percent of the kick.
vdd vdd 0 {vdd}
xb vdd 0 nbias pbias bias
xdut xtal_p xtal_n vdd vdd vdd vdd nbias vdd 0 xo_core
cp xtal_p 0 8p
cn xtal_n 0 8p
ik xtal_n xtal_p dc 0 pulse(0 0.34m 20n 0.1n 0.1n 1n 10u)
.control
tran 0.5n 2u 0 0.5n
let vd = v(xtal_p) - v(xtal_n)
meas tran vd0 avg vd from=10n to=20n
meas tran vdk max vd from=21n to=23n
meas tran vdset avg vd from=1.98u to=2u
let dev = abs(vd - vdset)
meas tran devmax max dev from=1.5u to=2u
let kick = vdk - vd0
let res = 100 * devmax / kick
let kmv = 1000 * kick
echo "kick_mv = $&kmv"
echo "residual_pct = $&res"
.endc
.end
