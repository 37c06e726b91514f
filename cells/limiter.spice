.subckt limiter in x xm out en vdd vss coupling=7.2 shunt=2.3 bias=194

* INPUT DIVIDER
* The delay follows the gate amplitude, so every limiter divides its tap down to the gate amplitude of
* the 45 degree taps, the smallest of the drawn filter. The defaults are that class, and eurythm_clock
* sets the other three with the bias resistor scaled to hold the high-pass corner.
xcc in g sky130_fd_pr__cap_mim_m3_1 w={coupling} l={coupling} ; 108 fF at the defaults, keeps 0.86 of the swing
xcs g vss sky130_fd_pr__cap_mim_m3_1 w={shunt} l={shunt} ; 12 fF, so the smaller shunts of the other classes stay above the 2 um minimum

* FIRST STAGE
* Low-threshold devices keep the self-biased inverter running at ss_cold, where standard ones starve.
xn1 x g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 25 uA at trip, tt
xp1 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; 3x n for a mid-rail trip

* SELF-BIAS
* The short arm sits at x and loads it to mid, the ac ground, which holds the first stage near a gain
* of 8.
xr1 x mid vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50k
xr2 mid g vss sky130_fd_pr__res_high_po w=0.35 l={bias} ; 194k at the defaults, high-pass corner near 6 MHz
xcm1 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 1.6 pF in all
xcm2 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_mid mid vss 2f ; wire between the two capacitors, about 20 um

* MATE COUPLING
* The weak back-to-back pair raises the differential gain between mates without latching them.
xnw x xm nw vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd nw vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; degeneration
xpw x xm pw vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd pw vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; degeneration

* COMPARATOR INPUTS
* Own and mate first-stage outputs are ac-coupled and biased from one node, so the trip mismatch
* between the two first stages drops out and only the differential crossing is compared.
xca x ga sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcb xm gb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xra mid ga vss sky130_fd_pr__res_high_po w=0.35 l=400
xrb mid gb vss sky130_fd_pr__res_high_po w=0.35 l=400

* COMPARATOR
* Complementary self-biased differential amplifier, rail to rail with equal pull-up and pull-down.
* It runs in sleep too, because switching it with en kicks charge into ga and gb, which then take
* about 40 ns (400k against about 100 fF) to return.
xm1 b gb tn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2 o ga tn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm3 b gb tp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm4 o ga tp vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5 tn b vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xm6 tp b vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38

* BALANCING COMPARATOR
* A copy with its inputs swapped gives ga and gb the same load. With one amplifier alone, ga sees the
* swinging output through the gate-drain capacitance and gb does not, which skews rise against fall
* by about 100 ps.
xq1 b2 ga tn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq2 o2 gb tn2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xq3 b2 ga tp2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xq4 o2 gb tp2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xq5 tn2 b2 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.522 as=0.522 pd=4.18 ps=4.18
xq6 tp2 b2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.4 l=0.5 ad=1.566 as=1.566 pd=11.38 ps=11.38
xd1 yd o2 nd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; as the gated stage
xd2 nd en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd3 yd o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xd4 yd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* GATED STAGE
* NAND with en, so out stays low in sleep while the comparator keeps running.
xn3 y o ny vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn3e ny en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3 y o vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp3e y en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
* The n device is a little wider than a 1:2 ratio to centre the rise/fall skew over the corners.
xn4 out y vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.305 as=0.305 pd=2.68 ps=2.68 ; about 10 fF of pass gates
xp4 out y vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends
