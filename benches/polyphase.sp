Eurythm driver and polyphase filter into sixteen limiters, AC at 49.9 MHz

* SUPPLIES
vdrv vdd 0 {vdd}
vlim vlim 0 {vdd}
vaux vaux 0 {vdd}

* BIAS STIMULUS
* 10 uA into one diode unit of each polarity stands in for the bias cell
inb vaux nbias 10u
xmnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb pbias 0 10u
xmpb pbias pbias vaux vaux sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CRYSTAL PINS
* 100 ohm into the pins' 8 pF each, 0.80 V peak differential at the sources, common mode 1.0 V
vsp srcp 0 dc 1.0 ac 0.4
vsn srcn 0 dc 1.0 ac 0.4 180
rsp srcp xtal_p 100
rsn srcn xtal_n 100
cpp xtal_p 0 8p
cpn xtal_n 0 8p

* CHAIN
xdrv xtal_p xtal_n outp outn nbias pbias vdd 0 driver
xppf outp outn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 0 polyphase
cwire_outp outp 0 10f
cwire_outn outn 0 10f

* LIMITERS
* Each limiter runs at its own self-biased operating point, so the taps carry its real input
* admittance. Mates share a cell and the input dividers are set as in the top cell.
xlimiter0 p0 p8 l0 l8 vlim vlim 0 limiter coupling=4.026 shunt=2.568 bias=389.4
xlimiter1 p1 p9 l1 l9 vlim vlim 0 limiter coupling=5.953 shunt=2.272 bias=253.2
xlimiter2 p2 p10 l2 l10 vlim vlim 0 limiter
xlimiter3 p3 p11 l3 l11 vlim vlim 0 limiter coupling=5.363 shunt=2.247 bias=292.7
xlimiter4 p4 p12 l4 l12 vlim vlim 0 limiter coupling=4.026 shunt=2.568 bias=389.4
xlimiter5 p5 p13 l5 l13 vlim vlim 0 limiter coupling=5.953 shunt=2.272 bias=253.2
xlimiter6 p6 p14 l6 l14 vlim vlim 0 limiter
xlimiter7 p7 p15 l7 l15 vlim vlim 0 limiter coupling=5.363 shunt=2.247 bias=292.7

* wire from each tap to its limiter, and pass gates at each limiter output
cwire_p0 p0 0 5f
cwire_p1 p1 0 5f
cwire_p2 p2 0 5f
cwire_p3 p3 0 5f
cwire_p4 p4 0 5f
cwire_p5 p5 0 5f
cwire_p6 p6 0 5f
cwire_p7 p7 0 5f
cwire_p8 p8 0 5f
cwire_p9 p9 0 5f
cwire_p10 p10 0 5f
cwire_p11 p11 0 5f
cwire_p12 p12 0 5f
cwire_p13 p13 0 5f
cwire_p14 p14 0 5f
cwire_p15 p15 0 5f
cl0 l0 0 10f
cl1 l1 0 10f
cl2 l2 0 10f
cl3 l3 0 10f
cl4 l4 0 10f
cl5 l5 0 10f
cl6 l6 0 10f
cl7 l7 0 10f
cl8 l8 0 10f
cl9 l9 0 10f
cl10 l10 0 10f
cl11 l11 0 10f
cl12 l12 0 10f
cl13 l13 0 10f
cl14 l14 0 10f
cl15 l15 0 10f

* OUTPUT IMPEDANCE PROBES
* off except in their own runs
iz0 0 p0 dc 0 ac 0
iz1 0 p1 dc 0 ac 0
iz2 0 p2 dc 0 ac 0
iz3 0 p3 dc 0 ac 0

.save v(xtal_p) v(xtal_n) v(outp) v(outn) v(xppf.q0) v(xppf.q1) v(xppf.q2) v(xppf.q3)
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15)
.save v(xlimiter0.ga) v(xlimiter1.ga) v(xlimiter2.ga) v(xlimiter3.ga) v(xlimiter4.ga) v(xlimiter5.ga) v(xlimiter6.ga) v(xlimiter7.ga)
.save v(xlimiter0.gb) v(xlimiter1.gb) v(xlimiter2.gb) v(xlimiter3.gb) v(xlimiter4.gb) v(xlimiter5.gb) v(xlimiter6.gb) v(xlimiter7.gb)

.control
set units=degrees
let period_ps = 1e12 / 49.9e6
ac lin 1 49.9meg 49.9meg

* PHASES
* Each output against k x 22.5 degrees behind p0, with the mean taken out. The limiters switch on
* the differential crossing of mates k and k+8, so taps and gates are taken in pairs, and the
* followers' common mode, which reaches every tap alike, drops out.
let tap_err = vector(16) * 0
let gate_err = vector(16) * 0
let amp = vector(16) * 0
let pin = mag(v(xtal_p) - v(xtal_n)) / 2
let gate_pair0 = v(xlimiter0.ga) - v(xlimiter0.gb)
let gate_pair1 = v(xlimiter1.ga) - v(xlimiter1.gb)
let gate_pair2 = v(xlimiter2.ga) - v(xlimiter2.gb)
let gate_pair3 = v(xlimiter3.ga) - v(xlimiter3.gb)
let gate_pair4 = v(xlimiter4.ga) - v(xlimiter4.gb)
let gate_pair5 = v(xlimiter5.ga) - v(xlimiter5.gb)
let gate_pair6 = v(xlimiter6.ga) - v(xlimiter6.gb)
let gate_pair7 = v(xlimiter7.ga) - v(xlimiter7.gb)
let gate_pair8 = v(xlimiter0.gb) - v(xlimiter0.ga)
let gate_pair9 = v(xlimiter1.gb) - v(xlimiter1.ga)
let gate_pair10 = v(xlimiter2.gb) - v(xlimiter2.ga)
let gate_pair11 = v(xlimiter3.gb) - v(xlimiter3.ga)
let gate_pair12 = v(xlimiter4.gb) - v(xlimiter4.ga)
let gate_pair13 = v(xlimiter5.gb) - v(xlimiter5.ga)
let gate_pair14 = v(xlimiter6.gb) - v(xlimiter6.ga)
let gate_pair15 = v(xlimiter7.gb) - v(xlimiter7.ga)
let tap_pair0 = v(p0) - v(p8)
let tap_pair1 = v(p1) - v(p9)
let tap_pair2 = v(p2) - v(p10)
let tap_pair3 = v(p3) - v(p11)
let tap_pair4 = v(p4) - v(p12)
let tap_pair5 = v(p5) - v(p13)
let tap_pair6 = v(p6) - v(p14)
let tap_pair7 = v(p7) - v(p15)
let tap_pair8 = v(p8) - v(p0)
let tap_pair9 = v(p9) - v(p1)
let tap_pair10 = v(p10) - v(p2)
let tap_pair11 = v(p11) - v(p3)
let tap_pair12 = v(p12) - v(p4)
let tap_pair13 = v(p13) - v(p5)
let tap_pair14 = v(p14) - v(p6)
let tap_pair15 = v(p15) - v(p7)
let k = 0
while k < 16
  let turn = k * 22.5
  let rot = cos(turn) + j(sin(turn))
  let tap_err[k] = ph(tap_pair$&k / tap_pair0 * rot)
  let gate_err[k] = ph(gate_pair$&k / gate_pair0 * rot)
  let amp[k] = 1000 * mag(v(p$&k)) * 0.4 / pin
  let k = k + 1
end
let tap_err = tap_err - mean(tap_err)
let gate_err = gate_err - mean(gate_err)
let phase_err_deg = vecmax(abs(gate_err))
let phase_err_tap_deg = vecmax(abs(tap_err))
let phase_rms_ps = sqrt(mean(tap_err * tap_err)) / 360 * period_ps
echo phase_err_deg = $&phase_err_deg
echo phase_err_tap_deg = $&phase_err_tap_deg
echo phase_rms_ps = $&phase_rms_ps
print tap_err gate_err

* AMPLITUDE AND REJECTION
* taps scaled to 0.40 V peak on each pin
let amp_min_mv = vecmin(amp)
let loss_db = db(400 / amp_min_mv)
let wanted = mag(v(xppf.q0) + j(v(xppf.q1)) - v(xppf.q2) - j(v(xppf.q3)))
let image = mag(v(xppf.q0) - j(v(xppf.q1)) - v(xppf.q2) + j(v(xppf.q3)))
let image_db = db(wanted / image)
let driver_gain = mag(v(outp) - v(outn)) / mag(v(xtal_p) - v(xtal_n))
echo amp_min_mv = $&amp_min_mv
echo loss_db = $&loss_db
echo image_db = $&image_db
echo driver_gain = $&driver_gain
print amp

* OUTPUT IMPEDANCE
* pins quiet, 1 A ac into one tap of each kind in turn
alter vsp acmag = 0
alter vsn acmag = 0
set k = 0
repeat 4
  alter iz$k acmag = 1
  ac lin 1 49.9meg 49.9meg
  let zr = real(v(p$k))
  let zi = imag(v(p$k))
  echo zout_ohm_p$k = $&zr
  echo zout_imag_ohm_p$k = $&zi
  alter iz$k acmag = 0
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
