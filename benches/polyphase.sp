Eurythm driver and polyphase filter, sixteen loaded phases at 49.9 MHz

.param cl=10f

* SUPPLIES
vdrv vdd 0 {vdd}
vaux vaux 0 {vdd}

* BIAS STIMULUS
* 10 uA into one diode unit of each polarity stands in for the bias cell
inb vaux nbias 10u
xmnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ipb pbias 0 10u
xmpb pbias pbias vaux vaux sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CRYSTAL PINS
* 100 ohm into the pins' 8 pF each, source amplitude raised by 1/0.970 so the pins carry 0.80 V
* peak differential, common mode 1.0 V
vsp srcp 0 dc 1.0 ac 0.4124 sin(1.0 0.4124 49.9meg)
vsn srcn 0 dc 1.0 ac 0.4124 180 sin(1.0 -0.4124 49.9meg)
rsp srcp xtal_p 100
rsn srcn xtal_n 100
cpp xtal_p 0 8p
cpn xtal_n 0 8p

* DEVICE UNDER TEST
xdrv xtal_p xtal_n outp outn nbias pbias vdd 0 driver
xppf outp outn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 0 polyphase

* LIMITER INPUT LOAD
cl0 p0 0 {cl}
cl1 p1 0 {cl}
cl2 p2 0 {cl}
cl3 p3 0 {cl}
cl4 p4 0 {cl}
cl5 p5 0 {cl}
cl6 p6 0 {cl}
cl7 p7 0 {cl}
cl8 p8 0 {cl}
cl9 p9 0 {cl}
cl10 p10 0 {cl}
cl11 p11 0 {cl}
cl12 p12 0 {cl}
cl13 p13 0 {cl}
cl14 p14 0 {cl}
cl15 p15 0 {cl}

* OUTPUT IMPEDANCE PROBES
* off except in their own runs
iz0 0 p0 dc 0 ac 0
iz1 0 p1 dc 0 ac 0
iz2 0 p2 dc 0 ac 0
iz3 0 p3 dc 0 ac 0

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13)
.save v(p14) v(p15) v(xtal_p) v(xtal_n) v(outp) v(outn) v(xppf.q0) v(xppf.q1) v(xppf.q2)
.save v(xppf.q3) i(vdrv)

.control
set units=degrees

* PHASES AND AMPLITUDES
op
let out_dc_v = v(outp)
echo out_dc_v = $&out_dc_v

set run = 0
repeat 3
  if $run = 1
    alterparam cl=5f
    reset
  end
  if $run = 2
    alterparam cl=20f
    reset
  end
  ac lin 1 49.9meg 49.9meg
  let pin = mag(v(xtal_p) - v(xtal_n)) / 2
  let err = vector(16)
  let amp = vector(16)
  let k = 0
  while k < 16
    let turn = k * 22.5
    let err[k] = ph(v(p$&k) / v(p0) * (cos(turn) + j(sin(turn))))
    let amp[k] = mag(v(p$&k)) * 0.4 / pin
    let k = k + 1
  end
  let err = err - mean(err)
  let worst = vecmax(abs(err))
  if $run = 0
    let phase_err_deg = worst
    let amp_min_mv = 1000 * vecmin(amp)
    let loss_db = db(0.4 / vecmin(amp))
    let wanted = mag(v(xppf.q0) + j(v(xppf.q1)) - v(xppf.q2) - j(v(xppf.q3)))
    let image = mag(v(xppf.q0) - j(v(xppf.q1)) - v(xppf.q2) + j(v(xppf.q3)))
    let image_db = db(wanted / image)
    let driver_gain = mag(v(outp) - v(outn)) / mag(v(xtal_p) - v(xtal_n))
    echo phase_err_deg = $&phase_err_deg
    echo amp_min_mv = $&amp_min_mv
    echo loss_db = $&loss_db
    echo image_db = $&image_db
    echo driver_gain = $&driver_gain
    print err
  end
  if $run = 1
    let phase_err_5ff_deg = worst
    echo phase_err_5ff_deg = $&phase_err_5ff_deg
  end
  if $run = 2
    let phase_err_20ff_deg = worst
    let amp_min_20ff_mv = 1000 * vecmin(amp)
    echo phase_err_20ff_deg = $&phase_err_20ff_deg
    echo amp_min_20ff_mv = $&amp_min_20ff_mv
  end
  let next = $run + 1
  set run = "$&next"
end

* OUTPUT IMPEDANCE
* pins quiet, 1 A ac into one tap of each kind in turn, 10 fF on every output
alterparam cl=10f
reset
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

* DISTORTION AND CURRENT
* ten periods after 400 ns of settling, at 0.8 and 2 V peak differential on the pins
set amp = 0
repeat 2
  if $amp = 1
    alter vsp sin = [ 1.0 1.031 49.9meg ]
    alter vsn sin = [ 1.0 -1.031 49.9meg ]
  end
  tran 20.04p 600.4n 400n
  let idd = -mean(i(vdrv)) * 1e6
  if $amp = 0
    echo idd_ua = $&idd
  end
  linearize v(outp) v(outn)
  let wt = 360 * 49.9e6 * time
  let diff = v(outp) - v(outn)
  let comm = (v(outp) + v(outn)) / 2
  let fund = sqrt(mean(diff * cos(wt))^2 + mean(diff * sin(wt))^2)
  let hd2 = sqrt(mean(comm * cos(2 * wt))^2 + mean(comm * sin(2 * wt))^2)
  let hd3 = sqrt(mean(diff * cos(3 * wt))^2 + mean(diff * sin(3 * wt))^2)
  let hd2_cm_dbc = db(hd2 / fund)
  let hd3_dbc = db(hd3 / fund)
  if $amp = 0
    echo hd2_cm_0v8_dbc = $&hd2_cm_dbc
    echo hd3_0v8_dbc = $&hd3_dbc
  end
  if $amp = 1
    echo hd2_cm_2v_dbc = $&hd2_cm_dbc
    echo hd3_2v_dbc = $&hd3_dbc
  end
  set amp = 1
end
.endc
.end
