.subckt xo_core xtal_p xtal_n gm3 gm2 gm1 gm0 nbias vdd vss
* NMOS PAIR
* lvt so gm/Id stays under 15 and the pair keeps headroom at ss_cold
xmn1 xtal_p gnp tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmn2 xtal_n gnn tail vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS PAIR
* W=16 matches the NMOS gm with the same current, current reuse
xmp1 xtal_p gpp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmp2 xtal_n gpn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.6 ps=32.6

* COUPLING
* Chp about 0.1 pF (NMOS) and 0.2 pF (PMOS), large against the gates, with Rhp*Chp near 10 ns
* to keep the coupling mode damped at code 15
xcn1 xtal_n gnp sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcn2 xtal_p gnn sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcp1 xtal_n gpp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcp2 xtal_p gpn sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* Rhp about 100 kOhm on the NMOS gates
xrn1 gnp vgn vss sky130_fd_pr__res_high_po w=0.35 l=107
xrn2 gnn vgn vss sky130_fd_pr__res_high_po w=0.35 l=107

* Rhp about 50 kOhm on the PMOS gates
xrp1 gpp cm vss sky130_fd_pr__res_high_po w=0.35 l=53
xrp2 gpn cm vss sky130_fd_pr__res_high_po w=0.35 l=53

* PIN COMMON MODE
* 1 MOhm each, which adds about 0.3 ohm in series with the crystal
xrc1 xtal_p cm vss sky130_fd_pr__res_high_po w=0.35 l=1070
xrc2 xtal_n cm vss sky130_fd_pr__res_high_po w=0.35 l=1070

* NMOS GATE BIAS
* 4 uA from nbias into a long diode, which sits about 0.2 V above nbias and gives the tail headroom
xmb1 pb nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb3 vgn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb4 vgn vgn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* GM DAC
* Binary units of 4 uA (W=0.8 L=1 against the 10 uA W=2 unit), switches sized to drop under 20 mV
xsw0 tail gm0 d0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmu0_0 d0 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw1 tail gm1 d1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmu1_0 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu1_1 d1 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw2 tail gm2 d2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2_0 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu2_1 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu2_2 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu2_3 d2 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsw3 tail gm3 d3 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmu3_0 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu3_1 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu3_2 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu3_3 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu3_4 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu3_5 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu3_6 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmu3_7 d3 nbias vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends xo_core
