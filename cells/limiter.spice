.subckt limiter in_a in_b out_a out_b en vdd vss coupling=7.2 shunt=2.3 bias=194

* INPUT DIVIDERS
* The delay follows the gate amplitude, so every limiter divides its tap down to the gate amplitude of
* the 45 degree taps, the smallest of the drawn filter. The defaults are that class, and eurythm_clock
* sets the other three with the bias resistor scaled to hold the high-pass corner.
xcca in_a ga sky130_fd_pr__cap_mim_m3_1 w={coupling} l={coupling} ; 108 fF at the defaults, keeps 0.86 of the swing
xcsa ga vss sky130_fd_pr__cap_mim_m3_1 w={shunt} l={shunt} ; 12 fF, so the smaller shunts of the other classes stay above the 2 um minimum
xccb in_b gb sky130_fd_pr__cap_mim_m3_1 w={coupling} l={coupling}
xcsb gb vss sky130_fd_pr__cap_mim_m3_1 w={shunt} l={shunt}

* FIRST STAGES
* Low-threshold devices keep the self-biased inverters running at ss_cold, where standard ones starve.
xna xa ga vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 25 uA at trip, tt
xpa xa ga vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; 3x n for a mid-rail trip
xnb xb gb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb xb gb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1

* SELF-BIAS
* The short arm sits at x and loads it to mid, the ac ground, which holds each first stage near a
* gain of 8.
xr1a xa ma vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50k
xr2a ma ga vss sky130_fd_pr__res_high_po w=0.35 l={bias} ; 194k at the defaults, high-pass corner near 6 MHz
xcm1a ma vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 1.6 pF in all
xcm2a ma vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xr1b xb mb vss sky130_fd_pr__res_high_po w=0.35 l=50
xr2b mb gb vss sky130_fd_pr__res_high_po w=0.35 l={bias}
xcm1b mb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcm2b mb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_ma ma vss 2f ; wire between the two capacitors, about 20 um
cwire_mb mb vss 2f

* MATE COUPLING
* The weak back-to-back pair raises the differential gain between mates without latching them.
xnwa xa xb nwa vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnda nwa vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; degeneration
xpwa xa xb pwa vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpda pwa vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; degeneration
xnwb xb xa nwb vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xndb nwb vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpwb xb xa pwb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdb pwb vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PREAMPLIFIER INPUTS
* Both first-stage outputs are ac-coupled onto one pair of nodes biased from one point, so the trip
* mismatch between the first stages drops out and only their differential crossing is decided.
xcda xa da sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 250 fF against about 25 fF of gate
xcdb xb db sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xrda cm da vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 400k
xrdb cm db vss sky130_fd_pr__res_high_po w=0.35 l=400

* PREAMPLIFIER
* A standard-threshold n pair matches 1.6 times better than a low-threshold one of the same area,
* and nothing else sits at its inputs. They sit at its own output common mode, which the tail
* resistor centres near (vdd + vgs)/2 at every corner.
xp1 pb da tp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1.7 mV of threshold sigma
xp2 pa db tp vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrla vdd pa vss sky130_fd_pr__res_high_po w=0.35 l=40 ; 40k
xrlb vdd pb vss sky130_fd_pr__res_high_po w=0.35 l=40
xrt tp vss vss sky130_fd_pr__res_high_po w=0.35 l=20 ; 20k, about 28 uA at tt
xrca pa cm vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200k, five times the load
xrcb pb cm vss sky130_fd_pr__res_high_po w=0.35 l=200

* AMPLIFIER INPUTS
* Each amplifier's inputs are biased from the mean of its own output through two RC sections. An
* offset that puts one edge early and the other late moves the two outputs' means apart, which moves
* the inputs back. The loop sees only the difference of the two duties, so it halves the offset that
* reaches ea and eb from ahead and takes out about a quarter of the amplifiers' own.
* With no input signal the amplifiers are linear inside this loop and settle far from the running
* point, so benches start fa, fb, ea and eb at vdd/2.
xcea pa ea sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; 100 fF against about 70 fF of gates
xceb pb eb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xrfa oa fa vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 400k
xrfb ob fb vss sky130_fd_pr__res_high_po w=0.35 l=400
xcfa fa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF
xcfb fb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrea fa ea vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 400k, leaves a few mV of ripple at ea
xreb fb eb vss sky130_fd_pr__res_high_po w=0.35 l=400

* DECISION AMPLIFIERS
* Complementary self-biased amplifiers, one each way round, so ea and eb carry the same load. Twice
* the second cut's width, because their offset still sets about half of the random edge error.
xa1 ba eb tna vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5.5 mV of threshold sigma
xa2 oa ea tna vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3 ba eb tpa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; 8 mV, 3x n for a mid-rail balance
xa4 oa ea tpa vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xa5 tna ba vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xa6 tpa ba vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.5 ad=3.132 as=3.132 pd=22.18 ps=22.18
xb1 bb ea tnb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 ob eb tnb vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 bb ea tpb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb4 ob eb tpb vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb5 tnb bb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.5 ad=1.044 as=1.044 pd=7.78 ps=7.78
xb6 tpb bb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10.8 l=0.5 ad=3.132 as=3.132 pd=22.18 ps=22.18

* GATED STAGES
* NAND with en, so the outputs stay low in sleep while the amplifiers keep running.
xna3 ya oa nya vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna3e nya en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa3 ya oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa3e ya en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb3 yb ob nyb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb3e nyb en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb3 yb ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpb3e yb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUTS
xna4 out_a ya vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 ; about 10 fF of pass gates
xpa4 out_a ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xnb4 out_b yb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68
xpb4 out_b yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends
