limcomb: sixteen limiters and the combiner, fed from ideal phases through 25 kOhm
.param amp=0.06 odd=1.0833 harm2=0 vcm=0.9 tsettle=400n rsource=25k

* SUPPLY AND ENABLE
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
ven en_drive 0 pwl(0 0 {tsettle+40n} 0 {tsettle+40.1n} {vdd})
ren en_drive en 1k
* The limiters run with en low for tsettle, so their bias has settled before en rises.

* PHASES
* Each phase starts at its own zero crossing to keep the step on the coupling capacitors small.
* The second harmonic is shared by every source, so it is common mode to each mate pair.
* Every source has the polyphase's 25 kOhm output impedance. The taps at 22.5 and 67.5 degrees
* (odd k) are 1.083 times larger than the others, so they run at amp*odd.
vharm harm 0 sin(0 {harm2*amp} 99.8meg 0 0 90)
vs0 s0 harm dc {vcm} sin({vcm} {amp} 49.9meg {0/16/49.9meg} 0 0)
rs0 s0 p0 {rsource}
vs1 s1 harm dc {vcm} sin({vcm} {amp*odd} 49.9meg {1/16/49.9meg} 0 0)
rs1 s1 p1 {rsource}
vs2 s2 harm dc {vcm} sin({vcm} {amp} 49.9meg {2/16/49.9meg} 0 0)
rs2 s2 p2 {rsource}
vs3 s3 harm dc {vcm} sin({vcm} {amp*odd} 49.9meg {3/16/49.9meg} 0 0)
rs3 s3 p3 {rsource}
vs4 s4 harm dc {vcm} sin({vcm} {amp} 49.9meg {4/16/49.9meg} 0 0)
rs4 s4 p4 {rsource}
vs5 s5 harm dc {vcm} sin({vcm} {amp*odd} 49.9meg {5/16/49.9meg} 0 0)
rs5 s5 p5 {rsource}
vs6 s6 harm dc {vcm} sin({vcm} {amp} 49.9meg {6/16/49.9meg} 0 0)
rs6 s6 p6 {rsource}
vs7 s7 harm dc {vcm} sin({vcm} {amp*odd} 49.9meg {7/16/49.9meg} 0 0)
rs7 s7 p7 {rsource}
vs8 s8 harm dc {vcm} sin({vcm} {amp} 49.9meg {8/16/49.9meg} 0 0)
rs8 s8 p8 {rsource}
vs9 s9 harm dc {vcm} sin({vcm} {amp*odd} 49.9meg {9/16/49.9meg} 0 0)
rs9 s9 p9 {rsource}
vs10 s10 harm dc {vcm} sin({vcm} {amp} 49.9meg {10/16/49.9meg} 0 0)
rs10 s10 p10 {rsource}
vs11 s11 harm dc {vcm} sin({vcm} {amp*odd} 49.9meg {11/16/49.9meg} 0 0)
rs11 s11 p11 {rsource}
vs12 s12 harm dc {vcm} sin({vcm} {amp} 49.9meg {12/16/49.9meg} 0 0)
rs12 s12 p12 {rsource}
vs13 s13 harm dc {vcm} sin({vcm} {amp*odd} 49.9meg {13/16/49.9meg} 0 0)
rs13 s13 p13 {rsource}
vs14 s14 harm dc {vcm} sin({vcm} {amp} 49.9meg {14/16/49.9meg} 0 0)
rs14 s14 p14 {rsource}
vs15 s15 harm dc {vcm} sin({vcm} {amp*odd} 49.9meg {15/16/49.9meg} 0 0)
rs15 s15 p15 {rsource}

* LIMITERS
xlim0 p0 p8 l0 l8 run vdd 0 limiter
xlim1 p1 p9 l1 l9 run vdd 0 limiter
xlim2 p2 p10 l2 l10 run vdd 0 limiter
xlim3 p3 p11 l3 l11 run vdd 0 limiter
xlim4 p4 p12 l4 l12 run vdd 0 limiter
xlim5 p5 p13 l5 l13 run vdd 0 limiter
xlim6 p6 p14 l6 l14 run vdd 0 limiter
xlim7 p7 p15 l7 l15 run vdd 0 limiter
* The amplifiers' bias loops start near their running point, as on the limiter bench.
.ic v(xlim0.fa)={vdd/2} v(xlim0.fb)={vdd/2} v(xlim0.ea)={vdd/2} v(xlim0.eb)={vdd/2}
.ic v(xlim1.fa)={vdd/2} v(xlim1.fb)={vdd/2} v(xlim1.ea)={vdd/2} v(xlim1.eb)={vdd/2}
.ic v(xlim2.fa)={vdd/2} v(xlim2.fb)={vdd/2} v(xlim2.ea)={vdd/2} v(xlim2.eb)={vdd/2}
.ic v(xlim3.fa)={vdd/2} v(xlim3.fb)={vdd/2} v(xlim3.ea)={vdd/2} v(xlim3.eb)={vdd/2}
.ic v(xlim4.fa)={vdd/2} v(xlim4.fb)={vdd/2} v(xlim4.ea)={vdd/2} v(xlim4.eb)={vdd/2}
.ic v(xlim5.fa)={vdd/2} v(xlim5.fb)={vdd/2} v(xlim5.ea)={vdd/2} v(xlim5.eb)={vdd/2}
.ic v(xlim6.fa)={vdd/2} v(xlim6.fb)={vdd/2} v(xlim6.ea)={vdd/2} v(xlim6.eb)={vdd/2}
.ic v(xlim7.fa)={vdd/2} v(xlim7.fb)={vdd/2} v(xlim7.ea)={vdd/2} v(xlim7.eb)={vdd/2}

* COMBINER
xcomb l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 en run clk_out vddc 0 combiner
cload clk_out 0 50f

.control
save v(clk_out) v(en) v(vdd) i(vdd) i(vddc) v(xlim0.ma)
+ v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(l6) v(l7) v(l8) v(l9) v(l10) v(l11) v(l12) v(l13) v(l14) v(l15)
tran 2p 600n 0 20p

* WINDOWS
let vh = v(vdd)[0]/2
let tp = 1/49.9e6
let tend = 600e-9
let tw = tend - 4*tp
meas tran ten when v(en)=$&vh rise=1
meas tran idd avg i(vdd) from=$&tw to=$&tend
meas tran iddc avg i(vddc) from=$&tw to=$&tend
meas tran mid_early avg v(xlim0.ma) from=$&ten to=$&ten+tp
meas tran mid_late avg v(xlim0.ma) from=$&tw to=$&tend
let idd_ua = -(idd + iddc)*1e6
let idd_combiner_ua = -iddc*1e6
let bias_drift_mv = (mid_late - mid_early)*1e3

* EDGE COUNTS
set thr = "$&vh"
set t_en = "$&ten"
set t_win = "$&tw"
set t_per = "$&tp"
linearize v(clk_out)
let step = 2e-12
let d = v(clk_out) gt $thr
let ia = floor($t_en/step)
let s1 = d[1,ia]
let s0 = d[0,ia-1]
let edges_before_en = mean(s1*(1-s0))*length(s1)
let iend = length(d) - 1
let s1 = d[ia+1,iend]
let s0 = d[ia,iend-1]
let rises = mean(s1*(1-s0))*length(s1)
let edges_min = 1000
let edges_max = 0
let i = 0
while i < 4
  let ia = floor(($t_win + i*$t_per)/step)
  let ib = floor(($t_win + (i+1)*$t_per)/step)
  let s1 = d[ia+1,ib]
  let s0 = d[ia,ib-1]
  let n = mean(s1*(1-s0))*length(s1)
  if n < edges_min
    let edges_min = n
  end
  if n > edges_max
    let edges_max = n
  end
  let i = i + 1
end
set n_rise = "$&rises"
set e_before = "$&edges_before_en"
set e_min = "$&edges_min"
set e_max = "$&edges_max"
setplot tran1

* PERIODS AFTER ENABLE
* wake_ns runs from en to the start of the first period after which every period is correct.
let duty_min_pct = 100
let duty_max_pct = 0
let t_good = 0
let j = 1
while j < $n_rise
  meas tran ta when v(clk_out)=$&vh rise=$&j from=$&ten
  meas tran tb when v(clk_out)=$&vh fall=1 from=$&ta
  let j = j + 1
  meas tran tc when v(clk_out)=$&vh rise=$&j from=$&ten
  let duty = 100*(tb - ta)/(tc - ta)
  let ratio = 8*(tc - ta)/tp
  if duty < 45 | duty > 55 | ratio < 0.9 | ratio > 1.1
    let t_good = 0
  else
    if t_good = 0
      let t_good = ta
    end
  end
  if ta >= tw
    if duty < duty_min_pct
      let duty_min_pct = duty
    end
    if duty > duty_max_pct
      let duty_max_pct = duty
    end
  end
end
let wake_ns = (t_good - ten)*1e9
if t_good = 0
  let wake_ns = 1000
end

* LIMITER SPACING
* Rising edges of l0..l15 over one late period, each against the next, ideally tp/16 apart.
let tsp = tend - 2.5*tp
meas tran r0 when v(l0)=$&vh rise=1 from=$&tsp
let tf = r0 + (1-0.5)*tp/16
meas tran r1 when v(l1)=$&vh rise=1 from=$&tf
let tf = r0 + (2-0.5)*tp/16
meas tran r2 when v(l2)=$&vh rise=1 from=$&tf
let tf = r0 + (3-0.5)*tp/16
meas tran r3 when v(l3)=$&vh rise=1 from=$&tf
let tf = r0 + (4-0.5)*tp/16
meas tran r4 when v(l4)=$&vh rise=1 from=$&tf
let tf = r0 + (5-0.5)*tp/16
meas tran r5 when v(l5)=$&vh rise=1 from=$&tf
let tf = r0 + (6-0.5)*tp/16
meas tran r6 when v(l6)=$&vh rise=1 from=$&tf
let tf = r0 + (7-0.5)*tp/16
meas tran r7 when v(l7)=$&vh rise=1 from=$&tf
let tf = r0 + (8-0.5)*tp/16
meas tran r8 when v(l8)=$&vh rise=1 from=$&tf
let tf = r0 + (9-0.5)*tp/16
meas tran r9 when v(l9)=$&vh rise=1 from=$&tf
let tf = r0 + (10-0.5)*tp/16
meas tran r10 when v(l10)=$&vh rise=1 from=$&tf
let tf = r0 + (11-0.5)*tp/16
meas tran r11 when v(l11)=$&vh rise=1 from=$&tf
let tf = r0 + (12-0.5)*tp/16
meas tran r12 when v(l12)=$&vh rise=1 from=$&tf
let tf = r0 + (13-0.5)*tp/16
meas tran r13 when v(l13)=$&vh rise=1 from=$&tf
let tf = r0 + (14-0.5)*tp/16
meas tran r14 when v(l14)=$&vh rise=1 from=$&tf
let tf = r0 + (15-0.5)*tp/16
meas tran r15 when v(l15)=$&vh rise=1 from=$&tf
let tf = r0 + (16-0.5)*tp/16
meas tran r16 when v(l0)=$&vh rise=1 from=$&tf
let spacing_err_ps = 0
let e = abs(r1 - r0 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r2 - r1 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r3 - r2 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r4 - r3 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r5 - r4 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r6 - r5 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r7 - r6 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r8 - r7 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r9 - r8 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r10 - r9 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r11 - r10 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r12 - r11 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r13 - r12 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r14 - r13 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r15 - r14 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let e = abs(r16 - r15 - tp/16)
if e > spacing_err_ps
  let spacing_err_ps = e
end
let spacing_err_ps = spacing_err_ps*1e12

* FIGURES
echo "edges_min = $e_min"
echo "edges_max = $e_max"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "idd_ua = $&idd_ua"
echo "idd_combiner_ua = $&idd_combiner_ua"
echo "wake_ns = $&wake_ns"
echo "edges_before_en = $e_before"
echo "bias_drift_mv = $&bias_drift_mv"
echo "spacing_err_ps = $&spacing_err_ps"
.endc
.end
