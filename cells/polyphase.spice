.subckt polyphase inp inn p0 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 vss
* Every resistor is one 5 kOhm res_high_po unit (w=0.69 keeps its own capacitance near 2.5 fF)
* and every capacitor one 40 fF cap_mim_m3_1 unit, so the array can be drawn common-centroid.

* STAGE 1
xr1 inp st1r0_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr2 st1r0_1 st1_0 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc1 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc2 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc3 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc4 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc5 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc6 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc7 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc8 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc9 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc10 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc11 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc12 inp st1_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr3 inp st1r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr4 st1r1_1 st1_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc13 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc14 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc15 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc16 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc17 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc18 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc19 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc20 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc21 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc22 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc23 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc24 inn st1_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr5 inn st1r2_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr6 st1r2_1 st1_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc25 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc26 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc27 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc28 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc29 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc30 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc31 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc32 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc33 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc34 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc35 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc36 inn st1_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr7 inn st1r3_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr8 st1r3_1 st1_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc37 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc38 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc39 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc40 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc41 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc42 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc43 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc44 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc45 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc46 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc47 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc48 inp st1_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* STAGE 2
xr9 st1_0 st2r0_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr10 st2r0_1 st2_0 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc49 st1_1 st2_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc50 st1_1 st2_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc51 st1_1 st2_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc52 st1_1 st2_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc53 st1_1 st2_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc54 st1_1 st2_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc55 st1_1 st2_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc56 st1_1 st2_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr11 st1_1 st2r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr12 st2r1_1 st2_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc57 st1_2 st2_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc58 st1_2 st2_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc59 st1_2 st2_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc60 st1_2 st2_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc61 st1_2 st2_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc62 st1_2 st2_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc63 st1_2 st2_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc64 st1_2 st2_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr13 st1_2 st2r2_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr14 st2r2_1 st2_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc65 st1_3 st2_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc66 st1_3 st2_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc67 st1_3 st2_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc68 st1_3 st2_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc69 st1_3 st2_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc70 st1_3 st2_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc71 st1_3 st2_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc72 st1_3 st2_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr15 st1_3 st2r3_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr16 st2r3_1 st2_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc73 st1_0 st2_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc74 st1_0 st2_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc75 st1_0 st2_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc76 st1_0 st2_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc77 st1_0 st2_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc78 st1_0 st2_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc79 st1_0 st2_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc80 st1_0 st2_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* STAGE 3
xr17 st2_0 st3r0_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr18 st3r0_1 st3r0_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr19 st3r0_2 st3_0 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc81 st2_1 st3_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc82 st2_1 st3_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc83 st2_1 st3_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc84 st2_1 st3_0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr20 st2_1 st3r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr21 st3r1_1 st3r1_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr22 st3r1_2 st3_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc85 st2_2 st3_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc86 st2_2 st3_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc87 st2_2 st3_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc88 st2_2 st3_1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr23 st2_2 st3r2_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr24 st3r2_1 st3r2_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr25 st3r2_2 st3_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc89 st2_3 st3_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc90 st2_3 st3_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc91 st2_3 st3_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc92 st2_3 st3_2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr26 st2_3 st3r3_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr27 st3r3_1 st3r3_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr28 st3r3_2 st3_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc93 st2_0 st3_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc94 st2_0 st3_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc95 st2_0 st3_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc96 st2_0 st3_3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* STAGE 4
xr29 st3_0 st4r0_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr30 st4r0_1 st4r0_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr31 st4r0_2 st4r0_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr32 st4r0_3 q0 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc97 st3_1 q0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc98 st3_1 q0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr33 st3_1 st4r1_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr34 st4r1_1 st4r1_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr35 st4r1_2 st4r1_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr36 st4r1_3 q1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc99 st3_2 q1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc100 st3_2 q1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr37 st3_2 st4r2_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr38 st4r2_1 st4r2_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr39 st4r2_2 st4r2_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr40 st4r2_3 q2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc101 st3_3 q2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc102 st3_3 q2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xr41 st3_3 st4r3_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr42 st4r3_1 st4r3_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr43 st4r3_2 st4r3_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr44 st4r3_3 q3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xc103 st3_0 q3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xc104 st3_0 q3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* INTERPOLATION LADDER
xr45 q0 ld0_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr46 ld0_1 ld0_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr47 ld0_2 ld0_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr48 ld0_3 ld0_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr49 ld0_4 ld0_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr50 ld0_5 ld0_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr51 ld0_6 t1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr52 t1 ld1_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr53 ld1_1 ld1_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr54 ld1_2 ld1_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr55 ld1_3 ld1_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr56 ld1_4 p2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr57 p2 ld2_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr58 ld2_1 ld2_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr59 ld2_2 ld2_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr60 ld2_3 ld2_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr61 ld2_4 t3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr62 t3 ld3_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr63 ld3_1 ld3_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr64 ld3_2 ld3_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr65 ld3_3 ld3_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr66 ld3_4 ld3_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr67 ld3_5 ld3_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr68 ld3_6 q1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr69 q1 ld4_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr70 ld4_1 ld4_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr71 ld4_2 ld4_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr72 ld4_3 ld4_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr73 ld4_4 ld4_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr74 ld4_5 ld4_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr75 ld4_6 t5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr76 t5 ld5_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr77 ld5_1 ld5_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr78 ld5_2 ld5_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr79 ld5_3 ld5_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr80 ld5_4 p6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr81 p6 ld6_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr82 ld6_1 ld6_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr83 ld6_2 ld6_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr84 ld6_3 ld6_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr85 ld6_4 t7 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr86 t7 ld7_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr87 ld7_1 ld7_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr88 ld7_2 ld7_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr89 ld7_3 ld7_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr90 ld7_4 ld7_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr91 ld7_5 ld7_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr92 ld7_6 q2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr93 q2 ld8_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr94 ld8_1 ld8_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr95 ld8_2 ld8_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr96 ld8_3 ld8_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr97 ld8_4 ld8_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr98 ld8_5 ld8_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr99 ld8_6 t9 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr100 t9 ld9_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr101 ld9_1 ld9_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr102 ld9_2 ld9_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr103 ld9_3 ld9_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr104 ld9_4 p10 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr105 p10 ld10_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr106 ld10_1 ld10_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr107 ld10_2 ld10_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr108 ld10_3 ld10_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr109 ld10_4 t11 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr110 t11 ld11_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr111 ld11_1 ld11_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr112 ld11_2 ld11_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr113 ld11_3 ld11_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr114 ld11_4 ld11_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr115 ld11_5 ld11_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr116 ld11_6 q3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr117 q3 ld12_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr118 ld12_1 ld12_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr119 ld12_2 ld12_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr120 ld12_3 ld12_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr121 ld12_4 ld12_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr122 ld12_5 ld12_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr123 ld12_6 t13 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr124 t13 ld13_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr125 ld13_1 ld13_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr126 ld13_2 ld13_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr127 ld13_3 ld13_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr128 ld13_4 p14 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr129 p14 ld14_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr130 ld14_1 ld14_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr131 ld14_2 ld14_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr132 ld14_3 ld14_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr133 ld14_4 t15 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr134 t15 ld15_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr135 ld15_1 ld15_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr136 ld15_2 ld15_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr137 ld15_3 ld15_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr138 ld15_4 ld15_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr139 ld15_5 ld15_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr140 ld15_6 q0 vss sky130_fd_pr__res_high_po w=0.69 l=9.7

* OUTPUT SERIES RESISTORS
* The 22.5 and 67.5 degree taps need different values because the rotating load currents
* of neighbouring taps pull them in opposite directions.
xr141 q0 sr0_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr142 sr0_1 sr0_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr143 sr0_2 sr0_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr144 sr0_3 sr0_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr145 sr0_4 sr0_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr146 sr0_5 sr0_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr147 sr0_6 sr0_7 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr148 sr0_7 sr0_8 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr149 sr0_8 sr0_9 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr150 sr0_9 sr0_10 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr151 sr0_10 sr0_11 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr152 sr0_11 sr0_12 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr153 sr0_12 sr0_13 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr154 sr0_13 p0 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr155 t1 sr1_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr156 sr1_1 sr1_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr157 sr1_2 sr1_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr158 sr1_3 sr1_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr159 sr1_4 p1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr160 t3 sr3_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr161 sr3_1 sr3_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr162 sr3_2 sr3_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr163 sr3_3 p3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr164 q1 sr4_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr165 sr4_1 sr4_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr166 sr4_2 sr4_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr167 sr4_3 sr4_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr168 sr4_4 sr4_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr169 sr4_5 sr4_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr170 sr4_6 sr4_7 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr171 sr4_7 sr4_8 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr172 sr4_8 sr4_9 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr173 sr4_9 sr4_10 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr174 sr4_10 sr4_11 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr175 sr4_11 sr4_12 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr176 sr4_12 sr4_13 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr177 sr4_13 p4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr178 t5 sr5_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr179 sr5_1 sr5_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr180 sr5_2 sr5_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr181 sr5_3 sr5_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr182 sr5_4 p5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr183 t7 sr7_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr184 sr7_1 sr7_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr185 sr7_2 sr7_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr186 sr7_3 p7 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr187 q2 sr8_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr188 sr8_1 sr8_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr189 sr8_2 sr8_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr190 sr8_3 sr8_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr191 sr8_4 sr8_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr192 sr8_5 sr8_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr193 sr8_6 sr8_7 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr194 sr8_7 sr8_8 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr195 sr8_8 sr8_9 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr196 sr8_9 sr8_10 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr197 sr8_10 sr8_11 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr198 sr8_11 sr8_12 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr199 sr8_12 sr8_13 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr200 sr8_13 p8 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr201 t9 sr9_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr202 sr9_1 sr9_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr203 sr9_2 sr9_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr204 sr9_3 sr9_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr205 sr9_4 p9 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr206 t11 sr11_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr207 sr11_1 sr11_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr208 sr11_2 sr11_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr209 sr11_3 p11 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr210 q3 sr12_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr211 sr12_1 sr12_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr212 sr12_2 sr12_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr213 sr12_3 sr12_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr214 sr12_4 sr12_5 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr215 sr12_5 sr12_6 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr216 sr12_6 sr12_7 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr217 sr12_7 sr12_8 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr218 sr12_8 sr12_9 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr219 sr12_9 sr12_10 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr220 sr12_10 sr12_11 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr221 sr12_11 sr12_12 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr222 sr12_12 sr12_13 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr223 sr12_13 p12 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr224 t13 sr13_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr225 sr13_1 sr13_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr226 sr13_2 sr13_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr227 sr13_3 sr13_4 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr228 sr13_4 p13 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr229 t15 sr15_1 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr230 sr15_1 sr15_2 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr231 sr15_2 sr15_3 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
xr232 sr15_3 p15 vss sky130_fd_pr__res_high_po w=0.69 l=9.7
.ends polyphase
