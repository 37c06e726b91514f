.subckt eurythm xtal_p xtal_n en gm3 gm2 gm1 gm0 trip over ref_clk clk_out vdd vss

* OSCILLATOR
xbias vdd vss nbias pbias bias
xcore xtal_p xtal_n gm3 gm2 gm1 gm0 nbias vdd vss xo_core
xdetector xtal_p xtal_n trip over nbias pbias vdd vss detector
* The reference limiter has no mate, so its weak inverter loads its own output.
xlimiter_ref xtal_p ref_clk vdd vss limiter_ref

* CLOCK PATH
xclock xtal_p xtal_n en clk_out nbias pbias vdd vss eurythm_clock

* WIRING
* pins to core, detector, driver and reference limiter, about 200 um each
cwire_xtal_p xtal_p vss 20f
cwire_xtal_n xtal_n vss 20f
* bias lines, about 200 um each
cwire_nbias nbias vss 20f
cwire_pbias pbias vss 20f
.ends eurythm

.subckt eurythm_clock xtal_p xtal_n en clk_out nbias pbias vdd vss

* PHASES
xdriver xtal_p xtal_n outp outn nbias pbias vdd vss driver
xfilter outp outn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vss polyphase

* LIMITERS
* One cell for each mate pair (k and k+8). The input dividers bring every gate to the amplitude
* of the 45 degree taps (k = 2 mod 4). Their values come from a fit of gate amplitude, gate phase
* and tap phase on the polyphase bench with the extracted filter at tt, ff_cold and ss_hot, and must
* be fitted again whenever the filter is redrawn.
xlimiter0 p0 p8 l0 l8 run vdd vss limiter coupling=4.026 shunt=2.568 bias=389.4
xlimiter1 p1 p9 l1 l9 run vdd vss limiter coupling=5.953 shunt=2.272 bias=253.2
xlimiter2 p2 p10 l2 l10 run vdd vss limiter
xlimiter3 p3 p11 l3 l11 run vdd vss limiter coupling=5.363 shunt=2.247 bias=292.7
xlimiter4 p4 p12 l4 l12 run vdd vss limiter coupling=4.026 shunt=2.568 bias=389.4
xlimiter5 p5 p13 l5 l13 run vdd vss limiter coupling=5.953 shunt=2.272 bias=253.2
xlimiter6 p6 p14 l6 l14 run vdd vss limiter
xlimiter7 p7 p15 l7 l15 run vdd vss limiter coupling=5.363 shunt=2.247 bias=292.7
* COMBINER
xcombiner l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15 en run clk_out vdd vss combiner

* WIRING
* Estimated wire loads until the core is drawn: about 50 um from each tap to its limiter
* and 80 um from each limiter to the combiner, at 0.1 fF/um.
cwire_p0 p0 vss 5f
cwire_p1 p1 vss 5f
cwire_p2 p2 vss 5f
cwire_p3 p3 vss 5f
cwire_p4 p4 vss 5f
cwire_p5 p5 vss 5f
cwire_p6 p6 vss 5f
cwire_p7 p7 vss 5f
cwire_p8 p8 vss 5f
cwire_p9 p9 vss 5f
cwire_p10 p10 vss 5f
cwire_p11 p11 vss 5f
cwire_p12 p12 vss 5f
cwire_p13 p13 vss 5f
cwire_p14 p14 vss 5f
cwire_p15 p15 vss 5f
cwire_l0 l0 vss 8f
cwire_l1 l1 vss 8f
cwire_l2 l2 vss 8f
cwire_l3 l3 vss 8f
cwire_l4 l4 vss 8f
cwire_l5 l5 vss 8f
cwire_l6 l6 vss 8f
cwire_l7 l7 vss 8f
cwire_l8 l8 vss 8f
cwire_l9 l9 vss 8f
cwire_l10 l10 vss 8f
cwire_l11 l11 vss 8f
cwire_l12 l12 vss 8f
cwire_l13 l13 vss 8f
cwire_l14 l14 vss 8f
cwire_l15 l15 vss 8f
cwire_outp outp vss 10f
cwire_outn outn vss 10f
* en to the combiner, about 100 um, and run to sixteen limiters, about 300 um
cwire_en en vss 10f
cwire_run run vss 30f
.ends eurythm_clock
