limiter_loop: the amplifiers' bias loop of one mate pair kicked while it runs
.param vcm=0.9 rsource=25k amp=0.06 tkick=300n
.csparam tkick={tkick}

* SUPPLY
vdd vdd 0 {vdd}
ven en 0 {vdd}

* SOURCES
* A pair at the limiter floor through the polyphase's output impedance, as on the limiter bench.
vs1 s1 0 dc {vcm} sin({vcm} {amp} 49.9meg 0 0 0)
vs2 s2 0 dc {vcm} sin({vcm} {-amp} 49.9meg 0 0 0)
rs1 s1 in1 {rsource}
rs2 s2 in2 {rsource}
cw1 in1 0 5f
cw2 in2 0 5f

* LIMITER PAIR
xl in1 in2 out1 out2 en vdd 0 limiter
.ic v(xl.fa)={vdd/2} v(xl.fb)={vdd/2} v(xl.ea)={vdd/2} v(xl.eb)={vdd/2}
cl1 out1 0 18f
cl2 out2 0 18f

* KICK
* 20 fC into fa moves it by about 0.1 V, several times what the loop corrects at a bad seed.
ikick 0 xl.fa pwl(0 0 {tkick} 0 {tkick+0.1n} 2u {tkick+10n} 2u {tkick+10.1n} 0)

.control
save v(vdd) v(in1) v(in2) v(out1)
let tp = 20.04e-9
let tstop = tkick + 16*tp
tran 10p $&tstop 0 100p
let vh = v(vdd)[0]/2

* DELAY ERROR PER PERIOD
* Rising delay of out1 in each period from two before the kick to fifteen after, against the
* delay of the period before the kick.
let t0 = tkick - 2*tp
meas tran ti when v(in1)=v(in2) rise=1 from=$&t0
let tw = ti - tp/4
meas tran to when v(out1)=$&vh rise=1 from=$&tw
let settled = to - ti
let peak = 0
let last = 0
let k = 1
while k < 16
  let t0 = tkick + (k - 0.5)*tp
  meas tran ti when v(in1)=v(in2) rise=1 from=$&t0
  let tw = ti - tp/4
  meas tran to when v(out1)=$&vh rise=1 from=$&tw
  let error = abs(to - ti - settled)
  if error > peak
    let peak = error
  end
  let last = error
  let k = k + 1
end
let kick_peak_ps = peak*1e12
let kick_residual_pct = 100*last/peak

* FIGURES
echo "kick_peak_ps = $&kick_peak_ps"
echo "kick_residual_pct = $&kick_residual_pct"
rusage time
.endc
.end
