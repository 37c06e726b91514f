Eurythm polyphase filter alone, AC at 49.9 MHz with a stand-in load

* DRIVE
* Ideal differential source behind the followers' output resistance, common mode 1.0 V
vsp srcp 0 dc 1.0 ac 0.4
vsn srcn 0 dc 1.0 ac 0.4 180
rsp srcp inp 250
rsn srcn inn 250

xppf inp inn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 0 polyphase

* LOAD
* A uniform stand-in for the limiters' input, 11 fF in parallel with 285 kOhm, plus 5 fF of wire.
* The limiters' input dividers differ by tap class, and the polyphase bench of the whole
* configuration carries them.
cload0 p0 0 16f
cload1 p1 0 16f
cload2 p2 0 16f
cload3 p3 0 16f
cload4 p4 0 16f
cload5 p5 0 16f
cload6 p6 0 16f
cload7 p7 0 16f
cload8 p8 0 16f
cload9 p9 0 16f
cload10 p10 0 16f
cload11 p11 0 16f
cload12 p12 0 16f
cload13 p13 0 16f
cload14 p14 0 16f
cload15 p15 0 16f
rload0 p0 0 285k
rload1 p1 0 285k
rload2 p2 0 285k
rload3 p3 0 285k
rload4 p4 0 285k
rload5 p5 0 285k
rload6 p6 0 285k
rload7 p7 0 285k
rload8 p8 0 285k
rload9 p9 0 285k
rload10 p10 0 285k
rload11 p11 0 285k
rload12 p12 0 285k
rload13 p13 0 285k
rload14 p14 0 285k
rload15 p15 0 285k

.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(p8) v(p9) v(p10) v(p11) v(p12) v(p13) v(p14) v(p15)
.control
set units=degrees
ac lin 1 49.9meg 49.9meg

* PHASES
* each mate pair against k x 22.5 degrees behind pair 0, mean taken out
let pair0 = v(p0) - v(p8)
let pair1 = v(p1) - v(p9)
let pair2 = v(p2) - v(p10)
let pair3 = v(p3) - v(p11)
let pair4 = v(p4) - v(p12)
let pair5 = v(p5) - v(p13)
let pair6 = v(p6) - v(p14)
let pair7 = v(p7) - v(p15)
let pair8 = v(p8) - v(p0)
let pair9 = v(p9) - v(p1)
let pair10 = v(p10) - v(p2)
let pair11 = v(p11) - v(p3)
let pair12 = v(p12) - v(p4)
let pair13 = v(p13) - v(p5)
let pair14 = v(p14) - v(p6)
let pair15 = v(p15) - v(p7)
let err = vector(16) * 0
let k = 0
while k < 16
  let turn = k * 22.5
  let err[k] = ph(pair$&k / pair0 * (cos(turn) + j(sin(turn))))
  let k = k + 1
end
let err = err - mean(err)
let phase_err_deg = vecmax(abs(err))
let wanted = mag(pair0 + j(pair4))
let image = mag(pair0 - j(pair4))
let image_db = db(wanted / image)
echo phase_err_deg = $&phase_err_deg
echo image_db = $&image_db
print err
.endc
.end
