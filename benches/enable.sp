enable: sixteen limiters and the combiner, en raised and lowered at eight phases of the output period
.param amp=0.06 odd=1.0833 vcm=0.9 tsettle=300n rsource=25k tout={1/49.9meg/8}
.param thigh={6*tout} tcycle={12.125*tout}

* SUPPLY AND ENABLE
* Each cycle is twelve and an eighth output periods long, so en rises and falls an eighth of a
* period later against the phases at each of the eight cycles.
vdd vdd 0 {vdd}
ven en_drive 0 pwl(0 0 100p {vdd} {thigh} {vdd} {thigh+100p} 0 {tcycle} 0) r=0 td={tsettle}
ren en_drive en 1k

* PHASES
* Each phase starts at its own zero crossing to keep the step on the coupling capacitors small.
* Every source has the polyphase's 25 kOhm output impedance. The taps at 22.5 and 67.5 degrees
* (odd k) are 1.083 times larger than the others, so they run at amp*odd.
vs0 s0 0 dc {vcm} sin({vcm} {amp} 49.9meg {0/16/49.9meg} 0 0)
rs0 s0 p0 {rsource}
vs1 s1 0 dc {vcm} sin({vcm} {amp*odd} 49.9meg {1/16/49.9meg} 0 0)
rs1 s1 p1 {rsource}
vs2 s2 0 dc {vcm} sin({vcm} {amp} 49.9meg {2/16/49.9meg} 0 0)
rs2 s2 p2 {rsource}
vs3 s3 0 dc {vcm} sin({vcm} {amp*odd} 49.9meg {3/16/49.9meg} 0 0)
rs3 s3 p3 {rsource}
vs4 s4 0 dc {vcm} sin({vcm} {amp} 49.9meg {4/16/49.9meg} 0 0)
rs4 s4 p4 {rsource}
vs5 s5 0 dc {vcm} sin({vcm} {amp*odd} 49.9meg {5/16/49.9meg} 0 0)
rs5 s5 p5 {rsource}
vs6 s6 0 dc {vcm} sin({vcm} {amp} 49.9meg {6/16/49.9meg} 0 0)
rs6 s6 p6 {rsource}
vs7 s7 0 dc {vcm} sin({vcm} {amp*odd} 49.9meg {7/16/49.9meg} 0 0)
rs7 s7 p7 {rsource}
vs8 s8 0 dc {vcm} sin({vcm} {amp} 49.9meg {8/16/49.9meg} 0 0)
rs8 s8 p8 {rsource}
vs9 s9 0 dc {vcm} sin({vcm} {amp*odd} 49.9meg {9/16/49.9meg} 0 0)
rs9 s9 p9 {rsource}
vs10 s10 0 dc {vcm} sin({vcm} {amp} 49.9meg {10/16/49.9meg} 0 0)
rs10 s10 p10 {rsource}
vs11 s11 0 dc {vcm} sin({vcm} {amp*odd} 49.9meg {11/16/49.9meg} 0 0)
rs11 s11 p11 {rsource}
vs12 s12 0 dc {vcm} sin({vcm} {amp} 49.9meg {12/16/49.9meg} 0 0)
rs12 s12 p12 {rsource}
vs13 s13 0 dc {vcm} sin({vcm} {amp*odd} 49.9meg {13/16/49.9meg} 0 0)
rs13 s13 p13 {rsource}
vs14 s14 0 dc {vcm} sin({vcm} {amp} 49.9meg {14/16/49.9meg} 0 0)
rs14 s14 p14 {rsource}
vs15 s15 0 dc {vcm} sin({vcm} {amp*odd} 49.9meg {15/16/49.9meg} 0 0)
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

* WIRES
* About 50 um from each tap to its limiter, 80 um from each limiter to the combiner, 100 um of en
* and 300 um of run.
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
cwire_l0 l0 0 8f
cwire_l1 l1 0 8f
cwire_l2 l2 0 8f
cwire_l3 l3 0 8f
cwire_l4 l4 0 8f
cwire_l5 l5 0 8f
cwire_l6 l6 0 8f
cwire_l7 l7 0 8f
cwire_l8 l8 0 8f
cwire_l9 l9 0 8f
cwire_l10 l10 0 8f
cwire_l11 l11 0 8f
cwire_l12 l12 0 8f
cwire_l13 l13 0 8f
cwire_l14 l14 0 8f
cwire_l15 l15 0 8f
cwire_en en 0 10f
cwire_run run 0 30f

* COMBINER
xcomb l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 en run clk_out vdd 0 combiner
cload clk_out 0 50f

.control
set filetype=ascii
save v(clk_out) v(en)
* asleep for tsettle, then eight cycles
tran 2p 543n 290n 20p
write enable.raw v(clk_out) v(en)
.endc
.end
