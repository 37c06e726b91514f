limiter: mate pairs at the limiter floor and at two tap amplitudes, asleep then enabled
.param vcm=0.9 rsource=25k tsleep=500n amp_a=0.06 amp_b=0.065 amp_d=0.09
.csparam tsleep={tsleep}

* SUPPLY AND ENABLE
* The limiters have their own supply, so its current is theirs alone. en rises through 1 kOhm
* with a 100 ps edge after tsleep asleep. The amplifiers' input bias follows their outputs' mean
* through two RC sections. It starts at vdd/2, near its running point, because the operating point
* without signal lies far from it at some seeds. From there 500 ns settles the delays within 0.3 ps.
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 {tsleep} 0 {tsleep+100p} {vdd})
ren en_drive en 1k
cen en 0 30f

* SOURCES
* Each pair is two antiphase sines through the polyphase's output impedance (about 25 kOhm),
* each starting at its zero crossing so the coupling capacitors start at their bias.
* Pair a runs at the limiter floor (60 mV peak, about 19 mV/ns at the crossing) and carries the
* delay figures; pairs b and d sit at the smallest and largest tap amplitudes of the whole
* circuit (65 and 90 mV) and carry the spread.
vsa1 sa1 0 dc {vcm} sin({vcm} {amp_a} 49.9meg 0 0 0)
vsa2 sa2 0 dc {vcm} sin({vcm} {-amp_a} 49.9meg 0 0 0)
vsb1 sb1 0 dc {vcm} sin({vcm} {amp_b} 49.9meg 0 0 0)
vsb2 sb2 0 dc {vcm} sin({vcm} {-amp_b} 49.9meg 0 0 0)
vsd1 sd1 0 dc {vcm} sin({vcm} {amp_d} 49.9meg 0 0 0)
vsd2 sd2 0 dc {vcm} sin({vcm} {-amp_d} 49.9meg 0 0 0)
rsa1 sa1 ina1 {rsource}
rsa2 sa2 ina2 {rsource}
rsb1 sb1 inb1 {rsource}
rsb2 sb2 inb2 {rsource}
rsd1 sd1 ind1 {rsource}
rsd2 sd2 ind2 {rsource}

* LIMITERS
* One mate pair (limiters k and k+8 of the top cell) on each source pair.
xla ina1 ina2 outa1 outa2 en vdd 0 limiter
xlb inb1 inb2 outb1 outb2 en vdd 0 limiter
xld ind1 ind2 outd1 outd2 en vdd 0 limiter
.ic v(xla.fa)={vdd/2} v(xla.fb)={vdd/2} v(xla.ea)={vdd/2} v(xla.eb)={vdd/2}
.ic v(xlb.fa)={vdd/2} v(xlb.fb)={vdd/2} v(xlb.ea)={vdd/2} v(xlb.eb)={vdd/2}
.ic v(xld.fa)={vdd/2} v(xld.fb)={vdd/2} v(xld.ea)={vdd/2} v(xld.eb)={vdd/2}

* LOADS
* 5 fF of wire on each tap, and on each output about 10 fF of combiner pass gates and 8 fF of wire.
cwa1 ina1 0 5f
cwa2 ina2 0 5f
cwb1 inb1 0 5f
cwb2 inb2 0 5f
cwd1 ind1 0 5f
cwd2 ind2 0 5f
cla1 outa1 0 18f
cla2 outa2 0 18f
clb1 outb1 0 18f
clb2 outb2 0 18f
cld1 outd1 0 18f
cld2 outd2 0 18f

.control
save v(en) v(vdd) i(vdd) v(ina1) v(ina2) v(inb1) v(inb2) v(ind1) v(ind2)
+ v(outa1) v(outa2) v(outb1) v(outd1)
* A 100 ps step limit gives the delays of a 20 ps limit within 0.5 ps at a third of the time.
let tstop = tsleep + 6.5*20.04e-9
tran 10p $&tstop 0 100p

* WINDOWS
* The delays are read in the fourth period after enable, the current over the two after it and
* the sleep current over the two before it.
let vh = v(vdd)[0]/2
let tp = 20.04e-9
meas tran ten when v(en)=$&vh rise=1
let tm = ten + 3*tp
let tw = ten + 4*tp
let tend = tw + 2*tp
meas tran idd_on avg i(vdd) from=$&tw to=$&tend
let ts = ten - 2*tp
meas tran idd_off avg i(vdd) from=$&ts to=$&ten
let idd_ua = -idd_on*1e6/6
let idd_sleep_ua = -idd_off*1e6/6

* DELAYS
* From the differential crossing of a pair's inputs to the output edge of its first limiter
* nearest it (the high-pass of the input coupling leads, so at the fast corner an edge can come
* before its crossing).
meas tran ta_ri when v(ina1)=v(ina2) rise=1 from=$&tm
let t0 = ta_ri - tp/2
meas tran ta_ro when v(outa1)=$&vh rise=1 from=$&t0
meas tran ta_fi when v(ina1)=v(ina2) fall=1 from=$&tm
let t0 = ta_fi - tp/2
meas tran ta_fo when v(outa1)=$&vh fall=1 from=$&t0
let t0 = ta_ri - tp/2
meas tran ta_mf when v(outa2)=$&vh fall=1 from=$&t0
let t0 = ta_fi - tp/2
meas tran ta_mr when v(outa2)=$&vh rise=1 from=$&t0
meas tran tb_ri when v(inb1)=v(inb2) rise=1 from=$&tm
let t0 = tb_ri - tp/2
meas tran tb_ro when v(outb1)=$&vh rise=1 from=$&t0
meas tran tb_fi when v(inb1)=v(inb2) fall=1 from=$&tm
let t0 = tb_fi - tp/2
meas tran tb_fo when v(outb1)=$&vh fall=1 from=$&t0
meas tran td_ri when v(ind1)=v(ind2) rise=1 from=$&tm
let t0 = td_ri - tp/2
meas tran td_ro when v(outd1)=$&vh rise=1 from=$&t0
meas tran td_fi when v(ind1)=v(ind2) fall=1 from=$&tm
let t0 = td_fi - tp/2
meas tran td_fo when v(outd1)=$&vh fall=1 from=$&t0
let rise_ps = (ta_ro - ta_ri)*1e12
let fall_ps = (ta_fo - ta_fi)*1e12
let skew_ps = fall_ps - rise_ps
let rise65 = (tb_ro - tb_ri)*1e12
let fall65 = (tb_fo - tb_fi)*1e12
let rise90 = (td_ro - td_ri)*1e12
let fall90 = (td_fo - td_fi)*1e12

* MATES
* Each edge of out_a against its mate's opposite edge at the same crossing.
let mate_ps = max(abs(ta_mf - ta_ro), abs(ta_mr - ta_fo))*1e12

* SPREAD
* Larger of the rising and the falling delay differences between the 65 and 90 mV pairs.
let spread_ps = max(abs(rise65 - rise90), abs(fall65 - fall90))

* WAKE
* From en to the first rising output edge of pair a after which every rising edge lies within
* 20 ps (the limiters' share of the edge budget) of the settled delay, each edge taken against
* its own input crossing.
let d0 = ta_ro - ta_ri
let wake_ns = 1000
let bad = 1
let k = 1
while k < 6
  meas tran tik when v(ina1)=v(ina2) rise=$&k from=$&ten
  let t0 = tik + d0 - tp/4
  meas tran tok when v(outa1)=$&vh rise=1 from=$&t0
  if abs(tok - tik - d0) > 20e-12
    let bad = 1
    let wake_ns = 1000
  else
    if bad = 1
      let wake_ns = (tok - ten)*1e9
    end
    let bad = 0
  end
  let k = k + 1
end

* FIGURES
echo "limiter_rise_ps = $&rise_ps"
echo "limiter_fall_ps = $&fall_ps"
echo "skew_ps = $&skew_ps"
echo "mate_ps = $&mate_ps"
echo "rise65_ps = $&rise65"
echo "rise90_ps = $&rise90"
echo "fall65_ps = $&fall65"
echo "fall90_ps = $&fall90"
echo "spread_ps = $&spread_ps"
echo "idd_ua = $&idd_ua"
echo "idd_sleep_ua = $&idd_sleep_ua"
echo "wake_ns = $&wake_ns"
rusage time
.endc
.end
