Eurythm driver and polyphase filter into sixteen limiters, phases at 49.9 MHz

.param cwire=5f cstand=10f rstand=1meg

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
* 100 ohm into the pins' 8 pF each, source amplitude raised by 1/0.970 so the pins carry 0.80 V
* peak differential, common mode 1.0 V. Every copy of the chain hangs on the same sources.
vsp srcp 0 dc 1.0 ac 0.4124 sin(1.0 0.4124 49.9meg)
vsn srcn 0 dc 1.0 ac 0.4124 180 sin(1.0 -0.4124 49.9meg)
rsp srcp xtal_p 100
rsn srcn xtal_n 100
cpp xtal_p 0 8p
cpn xtal_n 0 8p

* CHAIN WITH THE LIMITERS
xdrv xtal_p xtal_n outp outn nbias pbias vdd 0 driver
xppf outp outn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 0 polyphase
cwire_outp outp 0 10f
cwire_outn outn 0 10f

* Each limiter hangs on its tap through a 0 V source that reads its input current.
vin0 p0 in0 0
vin1 p1 in1 0
vin2 p2 in2 0
vin3 p3 in3 0
vin4 p4 in4 0
vin5 p5 in5 0
vin6 p6 in6 0
vin7 p7 in7 0
vin8 p8 in8 0
vin9 p9 in9 0
vin10 p10 in10 0
vin11 p11 in11 0
vin12 p12 in12 0
vin13 p13 in13 0
vin14 p14 in14 0
vin15 p15 in15 0

xlimiter0 in0 x0 x8 l0 vlim vlim 0 limiter
xlimiter1 in1 x1 x9 l1 vlim vlim 0 limiter
xlimiter2 in2 x2 x10 l2 vlim vlim 0 limiter
xlimiter3 in3 x3 x11 l3 vlim vlim 0 limiter
xlimiter4 in4 x4 x12 l4 vlim vlim 0 limiter
xlimiter5 in5 x5 x13 l5 vlim vlim 0 limiter
xlimiter6 in6 x6 x14 l6 vlim vlim 0 limiter
xlimiter7 in7 x7 x15 l7 vlim vlim 0 limiter
xlimiter8 in8 x8 x0 l8 vlim vlim 0 limiter
xlimiter9 in9 x9 x1 l9 vlim vlim 0 limiter
xlimiter10 in10 x10 x2 l10 vlim vlim 0 limiter
xlimiter11 in11 x11 x3 l11 vlim vlim 0 limiter
xlimiter12 in12 x12 x4 l12 vlim vlim 0 limiter
xlimiter13 in13 x13 x5 l13 vlim vlim 0 limiter
xlimiter14 in14 x14 x6 l14 vlim vlim 0 limiter
xlimiter15 in15 x15 x7 l15 vlim vlim 0 limiter

* wire from each tap to its limiter
cwire_p0 p0 0 {cwire}
cwire_p1 p1 0 {cwire}
cwire_p2 p2 0 {cwire}
cwire_p3 p3 0 {cwire}
cwire_p4 p4 0 {cwire}
cwire_p5 p5 0 {cwire}
cwire_p6 p6 0 {cwire}
cwire_p7 p7 0 {cwire}
cwire_p8 p8 0 {cwire}
cwire_p9 p9 0 {cwire}
cwire_p10 p10 0 {cwire}
cwire_p11 p11 0 {cwire}
cwire_p12 p12 0 {cwire}
cwire_p13 p13 0 {cwire}
cwire_p14 p14 0 {cwire}
cwire_p15 p15 0 {cwire}

* wire and pass gates at each limiter output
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

* CHAINS WITH THE STAND-IN LOAD
* Parallel R and C fitted to the limiters' measured input admittance, plus the wire, at the
* nominal load (b), half of it (c) and one and a half times it (d)

* NOMINAL LOAD
rspb srcp xtal_pb 100
rsnb srcn xtal_nb 100
cppb xtal_pb 0 8p
cpnb xtal_nb 0 8p
xdrvb xtal_pb xtal_nb outpb outnb nbias pbias vddb 0 driver
vdrvb vddb 0 {vdd}
xppfb outpb outnb pb0 pb1 pb2 pb3 pb4 pb5 pb6 pb7 pb8 pb9 pb10 pb11 pb12 pb13 pb14 pb15 0 polyphase
cwire_outpb outpb 0 10f
cwire_outnb outnb 0 10f
csb0 pb0 0 {cstand+cwire}
csb1 pb1 0 {cstand+cwire}
csb2 pb2 0 {cstand+cwire}
csb3 pb3 0 {cstand+cwire}
csb4 pb4 0 {cstand+cwire}
csb5 pb5 0 {cstand+cwire}
csb6 pb6 0 {cstand+cwire}
csb7 pb7 0 {cstand+cwire}
csb8 pb8 0 {cstand+cwire}
csb9 pb9 0 {cstand+cwire}
csb10 pb10 0 {cstand+cwire}
csb11 pb11 0 {cstand+cwire}
csb12 pb12 0 {cstand+cwire}
csb13 pb13 0 {cstand+cwire}
csb14 pb14 0 {cstand+cwire}
csb15 pb15 0 {cstand+cwire}
rsb0 pb0 0 {rstand}
rsb1 pb1 0 {rstand}
rsb2 pb2 0 {rstand}
rsb3 pb3 0 {rstand}
rsb4 pb4 0 {rstand}
rsb5 pb5 0 {rstand}
rsb6 pb6 0 {rstand}
rsb7 pb7 0 {rstand}
rsb8 pb8 0 {rstand}
rsb9 pb9 0 {rstand}
rsb10 pb10 0 {rstand}
rsb11 pb11 0 {rstand}
rsb12 pb12 0 {rstand}
rsb13 pb13 0 {rstand}
rsb14 pb14 0 {rstand}
rsb15 pb15 0 {rstand}

* HALF LOAD
rspc srcp xtal_pc 100
rsnc srcn xtal_nc 100
cppc xtal_pc 0 8p
cpnc xtal_nc 0 8p
xdrvc xtal_pc xtal_nc outpc outnc nbias pbias vddc 0 driver
vdrvc vddc 0 {vdd}
xppfc outpc outnc pc0 pc1 pc2 pc3 pc4 pc5 pc6 pc7 pc8 pc9 pc10 pc11 pc12 pc13 pc14 pc15 0 polyphase
cwire_outpc outpc 0 10f
cwire_outnc outnc 0 10f
csc0 pc0 0 {0.5*(cstand+cwire)}
csc1 pc1 0 {0.5*(cstand+cwire)}
csc2 pc2 0 {0.5*(cstand+cwire)}
csc3 pc3 0 {0.5*(cstand+cwire)}
csc4 pc4 0 {0.5*(cstand+cwire)}
csc5 pc5 0 {0.5*(cstand+cwire)}
csc6 pc6 0 {0.5*(cstand+cwire)}
csc7 pc7 0 {0.5*(cstand+cwire)}
csc8 pc8 0 {0.5*(cstand+cwire)}
csc9 pc9 0 {0.5*(cstand+cwire)}
csc10 pc10 0 {0.5*(cstand+cwire)}
csc11 pc11 0 {0.5*(cstand+cwire)}
csc12 pc12 0 {0.5*(cstand+cwire)}
csc13 pc13 0 {0.5*(cstand+cwire)}
csc14 pc14 0 {0.5*(cstand+cwire)}
csc15 pc15 0 {0.5*(cstand+cwire)}
rsc0 pc0 0 {rstand/0.5}
rsc1 pc1 0 {rstand/0.5}
rsc2 pc2 0 {rstand/0.5}
rsc3 pc3 0 {rstand/0.5}
rsc4 pc4 0 {rstand/0.5}
rsc5 pc5 0 {rstand/0.5}
rsc6 pc6 0 {rstand/0.5}
rsc7 pc7 0 {rstand/0.5}
rsc8 pc8 0 {rstand/0.5}
rsc9 pc9 0 {rstand/0.5}
rsc10 pc10 0 {rstand/0.5}
rsc11 pc11 0 {rstand/0.5}
rsc12 pc12 0 {rstand/0.5}
rsc13 pc13 0 {rstand/0.5}
rsc14 pc14 0 {rstand/0.5}
rsc15 pc15 0 {rstand/0.5}

* ONE AND A HALF LOAD
rspd srcp xtal_pd 100
rsnd srcn xtal_nd 100
cppd xtal_pd 0 8p
cpnd xtal_nd 0 8p
xdrvd xtal_pd xtal_nd outpd outnd nbias pbias vddd 0 driver
vdrvd vddd 0 {vdd}
xppfd outpd outnd pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15 0 polyphase
cwire_outpd outpd 0 10f
cwire_outnd outnd 0 10f
csd0 pd0 0 {1.5*(cstand+cwire)}
csd1 pd1 0 {1.5*(cstand+cwire)}
csd2 pd2 0 {1.5*(cstand+cwire)}
csd3 pd3 0 {1.5*(cstand+cwire)}
csd4 pd4 0 {1.5*(cstand+cwire)}
csd5 pd5 0 {1.5*(cstand+cwire)}
csd6 pd6 0 {1.5*(cstand+cwire)}
csd7 pd7 0 {1.5*(cstand+cwire)}
csd8 pd8 0 {1.5*(cstand+cwire)}
csd9 pd9 0 {1.5*(cstand+cwire)}
csd10 pd10 0 {1.5*(cstand+cwire)}
csd11 pd11 0 {1.5*(cstand+cwire)}
csd12 pd12 0 {1.5*(cstand+cwire)}
csd13 pd13 0 {1.5*(cstand+cwire)}
csd14 pd14 0 {1.5*(cstand+cwire)}
csd15 pd15 0 {1.5*(cstand+cwire)}
rsd0 pd0 0 {rstand/1.5}
rsd1 pd1 0 {rstand/1.5}
rsd2 pd2 0 {rstand/1.5}
rsd3 pd3 0 {rstand/1.5}
rsd4 pd4 0 {rstand/1.5}
rsd5 pd5 0 {rstand/1.5}
rsd6 pd6 0 {rstand/1.5}
rsd7 pd7 0 {rstand/1.5}
rsd8 pd8 0 {rstand/1.5}
rsd9 pd9 0 {rstand/1.5}
rsd10 pd10 0 {rstand/1.5}
rsd11 pd11 0 {rstand/1.5}
rsd12 pd12 0 {rstand/1.5}
rsd13 pd13 0 {rstand/1.5}
rsd14 pd14 0 {rstand/1.5}
rsd15 pd15 0 {rstand/1.5}

* OUTPUT IMPEDANCE PROBES
* off except in their own runs
iz0 0 pb0 dc 0 ac 0
iz1 0 pb1 dc 0 ac 0
iz2 0 pb2 dc 0 ac 0
iz3 0 pb3 dc 0 ac 0

.save v(xtal_p) v(xtal_n) v(outp) v(outn) i(vdrv)
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13)
.save v(p14) v(p15)
.save v(xlimiter0.g) v(xlimiter1.g) v(xlimiter2.g) v(xlimiter3.g) v(xlimiter4.g) v(xlimiter5.g)
.save v(xlimiter6.g) v(xlimiter7.g) v(xlimiter8.g) v(xlimiter9.g) v(xlimiter10.g)
.save v(xlimiter11.g) v(xlimiter12.g) v(xlimiter13.g) v(xlimiter14.g) v(xlimiter15.g)
.save i(vin0) i(vin1) i(vin2) i(vin3) i(vin4) i(vin5) i(vin6) i(vin7) i(vin8) i(vin9) i(vin10)
.save i(vin11) i(vin12) i(vin13) i(vin14) i(vin15)
.save v(xtal_pb) v(xtal_nb) v(outpb) v(outnb) v(xppfb.q0) v(xppfb.q1) v(xppfb.q2) v(xppfb.q3)
.save v(pb0) v(pb1) v(pb2) v(pb3) v(pb4) v(pb5) v(pb6) v(pb7) v(pb8) v(pb9) v(pb10) v(pb11) v(pb12) v(pb13) v(pb14) v(pb15)
.save v(pc0) v(pc1) v(pc2) v(pc3) v(pc4) v(pc5) v(pc6) v(pc7) v(pc8) v(pc9) v(pc10) v(pc11) v(pc12) v(pc13) v(pc14) v(pc15)
.save v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pd6) v(pd7) v(pd8) v(pd9) v(pd10) v(pd11) v(pd12) v(pd13) v(pd14) v(pd15)

.control
set units=degrees
let period = 1 / 49.9e6

* TRANSIENT WITH THE LIMITERS
* 15 periods of settling, then 5 measured
tran 20.04p 400.8n 300.6n
let idd_ua = -mean(i(vdrv)) * 1e6
echo idd_ua = $&idd_ua

* CROSSINGS
* Each tap's phase is the rising crossing of its limiter gate against its mate's, so the
* phase that the joined pair switches on, taken against pair 0 in each of four periods.
let gate_pair0 = v(xlimiter0.g) - v(xlimiter8.g)
let gate_pair1 = v(xlimiter1.g) - v(xlimiter9.g)
let gate_pair2 = v(xlimiter2.g) - v(xlimiter10.g)
let gate_pair3 = v(xlimiter3.g) - v(xlimiter11.g)
let gate_pair4 = v(xlimiter4.g) - v(xlimiter12.g)
let gate_pair5 = v(xlimiter5.g) - v(xlimiter13.g)
let gate_pair6 = v(xlimiter6.g) - v(xlimiter14.g)
let gate_pair7 = v(xlimiter7.g) - v(xlimiter15.g)
let gate_pair8 = v(xlimiter8.g) - v(xlimiter0.g)
let gate_pair9 = v(xlimiter9.g) - v(xlimiter1.g)
let gate_pair10 = v(xlimiter10.g) - v(xlimiter2.g)
let gate_pair11 = v(xlimiter11.g) - v(xlimiter3.g)
let gate_pair12 = v(xlimiter12.g) - v(xlimiter4.g)
let gate_pair13 = v(xlimiter13.g) - v(xlimiter5.g)
let gate_pair14 = v(xlimiter14.g) - v(xlimiter6.g)
let gate_pair15 = v(xlimiter15.g) - v(xlimiter7.g)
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
let gate_ref = gate_pair0
let tap_ref = tap_pair0
let gate_err = vector(16) * 0
let tap_err = vector(16) * 0
let k = 1
while k < 16
  let gate_diff = gate_pair$&k
  let tap_diff = tap_pair$&k
  let n = 1
  while n < 5
    meas tran t_gate_ref when gate_ref=0 rise=$&n > /dev/null
    meas tran t_tap_ref when tap_ref=0 rise=$&n > /dev/null
    meas tran t_gate when gate_diff=0 rise=1 td=$&t_gate_ref > /dev/null
    meas tran t_tap when tap_diff=0 rise=1 td=$&t_tap_ref > /dev/null
    let gate_err[k] = gate_err[k] + (360 * (t_gate - t_gate_ref) / period - 22.5 * k) / 4
    let tap_err[k] = tap_err[k] + (360 * (t_tap - t_tap_ref) / period - 22.5 * k) / 4
    let n = n + 1
  end
  let k = k + 1
end
let gate_err = gate_err - mean(gate_err)
let tap_err = tap_err - mean(tap_err)
let phase_err_deg = vecmax(abs(gate_err))
let phase_err_tap_deg = vecmax(abs(tap_err))
echo phase_err_deg = $&phase_err_deg
echo phase_err_tap_deg = $&phase_err_tap_deg
print gate_err tap_err

* AMPLITUDES AND LIMITER ADMITTANCE
* Fundamentals over the five periods, taps scaled to 0.40 V peak on each pin
linearize
let wt = 360 * 49.9e6 * time
let rot = cos(wt) - j(sin(wt))
let pin = 2 * mag(mean((v(xtal_p) - v(xtal_n)) * rot)) / 2
let tap_amp = vector(16) * 0
let admittance = 0
let k = 0
while k < 16
  let fund = 2 * mean(v(p$&k) * rot)
  let tap_amp[k] = 1000 * mag(fund) * 0.4 / pin
  let admittance = admittance + 2 * mean(i(vin$&k) * rot) / fund / 16
  let k = k + 1
end
let tap_min_mv = vecmin(tap_amp)
let load_cap_ff = imag(admittance) / (2 * pi * 49.9e6) * 1e15
let load_res_kohm = 1 / real(admittance) / 1000
echo tap_min_mv = $&tap_min_mv
echo load_cap_ff = $&load_cap_ff
echo load_res_kohm = $&load_res_kohm
print tap_amp

* DRIVER DISTORTION
let diff = v(outp) - v(outn)
let comm = (v(outp) + v(outn)) / 2
let fund = sqrt(mean(diff * cos(wt))^2 + mean(diff * sin(wt))^2)
let hd2 = sqrt(mean(comm * cos(2 * wt))^2 + mean(comm * sin(2 * wt))^2)
let hd3 = sqrt(mean(diff * cos(3 * wt))^2 + mean(diff * sin(3 * wt))^2)
let hd2_cm_0v8_dbc = db(hd2 / fund)
let hd3_0v8_dbc = db(hd3 / fund)
echo hd2_cm_0v8_dbc = $&hd2_cm_0v8_dbc
echo hd3_0v8_dbc = $&hd3_0v8_dbc

* AC WITH THE STAND-IN LOAD
* phase of each output against k x 22.5 degrees, then how far each moves when the load is
* halved (c) or raised by half (d)
let cfit = load_cap_ff * 1e-15
let rfit = load_res_kohm * 1000
alterparam cstand = $&cfit
alterparam rstand = $&rfit
reset
ac lin 1 49.9meg 49.9meg
let err_b = vector(16) * 0
let err_c = vector(16) * 0
let err_d = vector(16) * 0
let amp_b = vector(16) * 0
let amp_d = vector(16) * 0
let pin = mag(v(xtal_pb) - v(xtal_nb)) / 2
let k = 0
while k < 16
  let turn = k * 22.5
  let err_b[k] = ph(v(pb$&k) / v(pb0) * (cos(turn) + j(sin(turn))))
  let err_c[k] = ph(v(pc$&k) / v(pc0) * (cos(turn) + j(sin(turn))))
  let err_d[k] = ph(v(pd$&k) / v(pd0) * (cos(turn) + j(sin(turn))))
  let amp_b[k] = 1000 * mag(v(pb$&k)) * 0.4 / pin
  let amp_d[k] = 1000 * mag(v(pd$&k)) * 0.4 / pin
  let k = k + 1
end
let err_b = err_b - mean(err_b)
let err_c = err_c - mean(err_c)
let err_d = err_d - mean(err_d)
let phase_err_ac_deg = vecmax(abs(err_b))
let load_half_shift_deg = vecmax(abs(err_c - err_b))
let load_150_shift_deg = vecmax(abs(err_d - err_b))
let amp_min_mv = vecmin(amp_b)
let amp_min_150_mv = vecmin(amp_d)
let loss_db = db(400 / amp_min_mv)
let wanted = mag(v(xppfb.q0) + j(v(xppfb.q1)) - v(xppfb.q2) - j(v(xppfb.q3)))
let image = mag(v(xppfb.q0) - j(v(xppfb.q1)) - v(xppfb.q2) + j(v(xppfb.q3)))
let image_db = db(wanted / image)
let driver_gain = mag(v(outpb) - v(outnb)) / mag(v(xtal_pb) - v(xtal_nb))
echo phase_err_ac_deg = $&phase_err_ac_deg
echo load_half_shift_deg = $&load_half_shift_deg
echo load_150_shift_deg = $&load_150_shift_deg
echo amp_min_mv = $&amp_min_mv
echo amp_min_150_mv = $&amp_min_150_mv
echo loss_db = $&loss_db
echo image_db = $&image_db
echo driver_gain = $&driver_gain
print err_b err_c err_d amp_b

* OUTPUT IMPEDANCE
* pins quiet, 1 A ac into one tap of each kind in turn, nominal stand-in load on every output
alter vsp acmag = 0
alter vsn acmag = 0
set k = 0
repeat 4
  alter iz$k acmag = 1
  ac lin 1 49.9meg 49.9meg
  let zr = real(v(pb$k))
  let zi = imag(v(pb$k))
  echo zout_ohm_p$k = $&zr
  echo zout_imag_ohm_p$k = $&zi
  alter iz$k acmag = 0
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
