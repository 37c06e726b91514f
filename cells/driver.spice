.subckt driver xtal_p xtal_n outp outn nbias pbias vdd vss
* pbias is unused here and kept so every block takes the same bias lines.

* GATE BIAS REPLICA
* The replica source sits at 9/10 of (vdd - Vgs), which lifts the follower outputs far enough
* from vss for the sinks to stay saturated at the bottom of a 1.3 V peak differential swing at
* ss_cold. About 4 uA at tt.
xrtop vdd gbias vss sky130_fd_pr__res_high_po w=0.35 l=25
xrbot rsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=225
* follower at 1/56 width, so its current density matches the 240 uA followers
xmrep gbias gbias rsrc rsrc sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* INPUT COUPLING
* 0.66 pF against about 25 fF at the gate keeps the coupling loss near 4%
xccp xtal_p gatep sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xccn xtal_n gaten sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* 100 kOhm, high-pass corner at 2.4 MHz
xrgp gbias gatep vss sky130_fd_pr__res_high_po w=0.35 l=102
xrgn gbias gaten vss sky130_fd_pr__res_high_po w=0.35 l=102

* FOLLOWERS
* Bodies on the sources (isolated p-well). W=84 L=0.15 runs in weak inversion for the highest gm/Id.
xmfp vdd gatep outp outp sky130_fd_pr__nfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58
xmfn vdd gaten outn outn sky130_fd_pr__nfet_01v8 w=84 l=0.15 ad=24.36 as=24.36 pd=168.58 ps=168.58

* CURRENT SINKS
* 24 bias units each, 240 uA at tt and about 150 uA at ss_cold, where the bias runs lowest.
* A sink that runs out on the falling half cuts the follower off, and its third harmonic
* reaches the taps as a crossing error that repeats twice per crystal period.
xmsp outp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn outn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver
