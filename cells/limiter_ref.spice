.subckt limiter_ref in out vdd vss

* INPUT COUPLING
xcc in g sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* FIRST STAGE
xn1 x g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp1 x g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1

* SELF-BIAS
xr1 x mid vss sky130_fd_pr__res_high_po w=0.35 l=50 ; 50k
xr2 mid g vss sky130_fd_pr__res_high_po w=0.35 l=400 ; 400k
xcm1 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcm2 mid vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_mid mid vss 2f

* LOAD
* The weak pair of the mate coupling, with no mate, loads x as in the limiter's first cut.
xnw x x nw vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd nw vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpw x x pw vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd pw vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SECOND STAGE
* A DC copy of the first stage, so its trip follows the bias point of x.
xp2 y x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.26 l=0.35 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn2 y x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OUTPUT
xn3 z y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp3 z y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn4 out z vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xp4 out z vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends
