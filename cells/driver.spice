.subckt driver xtal_p xtal_n outp outn nbias pbias vdd vss
* pbias is unused here and kept so every block takes the same bias lines.

* GATE BIAS REPLICA
* The replica source sits at 3/4 of (vdd - Vgs), which centres the follower outputs in their
* swing range from 1.62 V to 1.98 V, so the gates can sit above the pins' common mode.
* 25 kOhm top unit, 3 x 25 kOhm bottom, about 12 uA at tt
xrtop vdd gbias vss sky130_fd_pr__res_high_po w=0.35 l=25
xrbot1 rsrc rb1 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrbot2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=25
xrbot3 rb2 vss vss sky130_fd_pr__res_high_po w=0.35 l=25
* follower at 1/14 width, so its current density matches the 180 uA followers
xmrep gbias gbias rsrc rsrc sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* INPUT COUPLING
* 0.66 pF against about 25 fF at the gate keeps the coupling loss near 4%
xccp xtal_p gatep sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xccn xtal_n gaten sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* 100 kOhm, high-pass corner at 2.4 MHz
xrgp gbias gatep vss sky130_fd_pr__res_high_po w=0.35 l=102
xrgn gbias gaten vss sky130_fd_pr__res_high_po w=0.35 l=102

* FOLLOWERS
* Bodies on the sources (isolated p-well). W=84 L=0.15 runs 180 uA in weak inversion for the highest gm/Id.
xmfp vdd gatep outp outp sky130_fd_pr__nfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58
xmfn vdd gaten outn outn sky130_fd_pr__nfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58

* CURRENT SINKS
* 18 bias units each, 180 uA at tt
xmsp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=18 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver
