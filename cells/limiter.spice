.subckt limiter in x xm out en vdd vss

* INPUT COUPLING
* 55 fF against about 12 fF at the gate keeps 0.82 of the swing and loads the tap with about 10 fF
xcc in g sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* FIRST STAGE
* Low-threshold devices keep the self-biased inverter running at ss_cold, where standard ones starve.
* The short channels buy transconductance for the current. This stage needs little gain.
xn1 x g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; 25 uA at trip, tt
xp1 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; 3x n for a mid-rail trip

* SELF-BIAS
* The short arm sits at x and loads it to mid, the ac ground, which holds the first stage near a gain
* of 8 with its pole far above 50 MHz. Its delay then no longer depends on the input amplitude.
xr1 x mid vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50k, 1 fF at x
xr2 mid g vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 400k, high-pass corner near 6 MHz
xcm1 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 1.6 pF in all, pole near 2 MHz with the 50k arm
xcm2 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_mid mid vss 2f ; wire between the two capacitors, about 20 um

* MATE COUPLING
* The long source devices hold the weak inverter's transconductance under the first stage's output
* conductance at every corner, so the mate pair sharpens the differential crossing without latching.
xnw x xm nw vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; small gate on the mate
xnd nw vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; degeneration
xpw x xm pw vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; small gate on the mate
xpd pw vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; degeneration

* GATED SECOND STAGE
* The switching pair copies the first stage, so its trip follows the bias point of x at every corner.
xpe hp enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; wide, small drop
xp2 y x hp vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1 ; as xp1
xn2 y x hn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xn1
xne hn en vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, small drop
xnh y enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; holds y low in sleep

* ENABLE
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; minimum
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; minimum, 2x n

* OUTPUT
xn3 z y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; light load on y
xp3 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4 out z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 ; drives about 10 fF of pass gates
xp4 out z vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends
