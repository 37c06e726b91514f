detector: trip, release and over levels in peak differential volts at the pins
vdd vdd 0 {vdd}
xb vdd 0 nbias pbias bias
xd xtal_p xtal_n trip over nbias pbias vdd 0 detector

* PINS
* xo_core at code 15 holds the pins' own common mode, and a floating sine of peak env rides on it.
xo xtal_p xtal_n vdd vdd vdd vdd nbias vdd 0 xo_core
cp xtal_p 0 8p
cn xtal_n 0 8p
bp xtal_p mid v = v(env) / 2 * sin(2 * pi * 49.9e6 * time)
bn mid xtal_n v = v(env) / 2 * sin(2 * pi * 49.9e6 * time)

* AMPLITUDE RAMP
* 0.35 V/us up and down, slow enough for the hold capacitor to track the peak.
venv env 0 pwl(0 0.7 0.2u 0.7 3.2u 1.75 3.3u 1.75 6.3u 0.7)

.control
tran 0.1n 6.3u 0 0.1n
let half = {vdd} / 2
meas tran t_trip when v(trip)=half rise=1
meas tran t_rel when v(trip)=half fall=1 from=3.3u
meas tran t_over when v(over)=half rise=1
meas tran trip_v find v(env) at=t_trip
meas tran release_v find v(env) at=t_rel
meas tran over_v find v(env) at=t_over
meas tran vcm avg v(mid) from=3.2u to=3.3u
.endc
.end
