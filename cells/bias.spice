.subckt bias vdd vss nbias pbias

* REFERENCE
* About 119 kOhm, so (vdd - VGS)/R is 10 uA at tt. Four 25 um segments keep each piece drawable.
xr1 vdd r1 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xr4 r3 nbias vss sky130_fd_pr__res_high_po w=0.35 l=25.2

* NMOS UNIT
* W=2 L=1 is the 10 uA unit that every block mirrors
xmn0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS UNIT
* one NMOS unit feeds the W=4 L=1 PMOS unit, the 10 uA PMOS reference
xmn1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
