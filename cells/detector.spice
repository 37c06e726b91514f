.subckt detector_reference vdd vss nbias pbias nref vgo vgi
* vgo is the amplifier's output and vgi the mirrors' gates. The detector joins them, and the
* loop bench opens the loop between them.

* BANDGAP CORE
* A current-mode bandgap sets the threshold current, so the release level follows resistor
* ratios, VBE and dVBE rather than vdd - VGS, which would drop it to about 0.55 V at ss_cold.
* L=4 mirrors for matching, Q2 is 24 units for dVBE, R1 taps at two thirds feed the amplifier.
xp1 ba vgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 bb vgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 nref vgi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xq1 vss vss ba sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_0 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_1 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_2 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_3 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_4 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_5 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_6 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_7 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_8 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_9 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_10 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_11 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_12 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_13 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_14 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_15 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_16 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_17 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_18 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_19 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_20 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_21 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_22 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xq2_23 vss vss be2 sky130_fd_pr__pnp_05v5_W0p68L0p68
xr2 bb be2 vss sky130_fd_pr__res_high_po w=0.35 l=190
xr1a ba ta vss sky130_fd_pr__res_high_po w=0.35 l=356.667
xr1b ta vss vss sky130_fd_pr__res_high_po w=0.35 l=713.333
xr1c bb tb vss sky130_fd_pr__res_high_po w=0.35 l=356.667
xr1d tb vss vss sky130_fd_pr__res_high_po w=0.35 l=713.333

* REFERENCE AMPLIFIER
* Two stages with Miller compensation. The second stage copies the load diode, so the systematic
* offset stays within a few millivolts. The taps and bb put poles at 3 to 10 MHz, so 1.8 pF holds
* the crossover near 1 to 2 MHz, and about 23 kOhm in series turns the second stage's right
* half-plane zero into a left half-plane one.
xot ots pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoa od ta ots vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob o1 tb ots vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xol1 od od vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xol2 o1 od vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2p vgo pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xo2n vgo o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrz o1 cz vss sky130_fd_pr__res_high_po w=0.35 l=20
xcc cz vgo sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* START-UP
* A copy of the reference current is compared with a small sink from the bias cell. While the copy
* is the weaker, su stays low and a pbias-limited current is steered into ba, which drives the
* amplifier towards more current. Equal trickle currents into both branches cannot do this,
* because the dead loop stays balanced and the amplifier's offset holds it there.
xsc su vgi vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk su nbias vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsi1 si pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsi2 ba su si vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE MIRROR
* Self-cascoded (4x wider device below) so the sink ratio holds at the low pin common mode of ss_cold
xnd nref nref ndx vss sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.6 ps=64.6
xndb ndx nref vss vss sky130_fd_pr__nfet_01v8 w=128 l=8 ad=37.1 as=37.1 pd=257 ps=257
.ends detector_reference

.subckt detector xtal_p xtal_n trip over nbias pbias vdd vss

* PIN COMMON MODE
* 1 MOhm each from the pins, filtered, for the replica's gates
xrc1 xtal_p cmd vss sky130_fd_pr__res_high_po w=0.35 l=1070
xrc2 xtal_n cmd vss sky130_fd_pr__res_high_po w=0.35 l=1070
xccm cmd vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* THRESHOLD REFERENCE
xreference vdd vss nbias pbias nref vg vg detector_reference

* TRIP RECTIFIER
* Body tied to source, so the layout needs an isolated p-well. Without it body effect
* moves the levels by about 60 mV. The 0.66 pF hold capacitor rides over the 20 ns ripple.
* Rt sets the 0.85 V trip, the switched sink adds the hysteresis that holds release near 0.80 V.
xrt1 vdd xtal_p h1 h1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrt2 vdd xtal_n h1 h1 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xch1 h1 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrt h1 rt vss sky130_fd_pr__res_high_po w=0.35 l=618
xkt rt nref ktx vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xktb ktx nref vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 ad=18.6 as=18.6 pd=129 ps=129
xkh rth nref rth2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkh2 rth2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkhs rt tripb rth vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* OVER RECTIFIER
* Same rectifier with a larger shift for the top of the amplitude window, about 1.15 V. It sits
* 5% above trip times the widest step between neighbouring codes at ff_cold, plus 2.5% for spread.
xro1 vdd xtal_p h2 h2 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xro2 vdd xtal_n h2 h2 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xch2 h2 vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xro h2 ro vss sky130_fd_pr__res_high_po w=0.35 l=810
xko ro nref kox vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xkob kox nref vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 ad=18.6 as=18.6 pd=129 ps=129
xkoh roh nref roh2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkoh2 roh2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=8 ad=0.244 as=0.244 pd=2.26 ps=2.26
xkohs ro overb roh vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ZERO-SIGNAL REPLICA
xrr1 vdd cmd r0 r0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrr2 vdd cmd r0 r0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.6 ps=16.6
xkr r0 nref krx vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.6 ps=32.6
xkrb krx nref vss vss sky130_fd_pr__nfet_01v8 w=64 l=8 ad=18.6 as=18.6 pd=129 ps=129

* TRIP COMPARATOR
* lvt input pair W=4 L=1 for about 2 mV offset sigma
xctt cts pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcta ctd rt cts vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctb cto r0 cts vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xctl1 ctd ctd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctl2 cto ctd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct2p tripb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xct2n tripb cto vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctip trip tripb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xctin trip tripb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OVER COMPARATOR
xcot cos pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoa cod ro cos vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcob coo r0 cos vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcol1 cod cod vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcol2 coo cod vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xco2p overb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xco2n overb coo vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoip over overb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcoin over overb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends detector
