.subckt norsa_shaper vdda vssa x xfb vrep o sh pd_a pdb_a vbn vbp

* BIAS FILTER
* The output pull-up takes its gates through a local RC. The output swings by a volt within
* 50 ns, and without the filter that edge reaches the shared vbp line through the gate overlap.
* The tail stays on vbp, because the resistor noise on its gate couples into x through the well.
xrf vbp bias_p vssa sky130_fd_pr__res_high_po w=0.35 l=501.43 $ 500 kohm
xcf bias_p vdda sky130_fd_pr__cap_mim_m3_1 w=15.58 l=15.58 $ 0.5 pF, 0.5 us with the gates

* INPUT STAGE
xmtail1 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units, 4 uA
xmtail2 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail3 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail4 tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair in its own n-well tied to tail. 198 um2 gives 0.77 mV sigma(VT) per device and
* about 0.4 pF at x. Junction areas are those of two fingers around one shared drain.
xm1 drive vrep tail tail sky130_fd_pr__pfet_01v8_lvt w=180 l=1.1 ad=26.1 as=52.2 pd=180.58 ps=360.58 $ weak inversion, gm/Id about 19
xm2 mirror x tail tail sky130_fd_pr__pfet_01v8_lvt w=180 l=1.1 ad=26.1 as=52.2 pd=180.58 ps=360.58

* Degenerated mirror. The 70 kohm source resistors lower the load noise, and their drop is kept
* at 0.14 V so that mirror stays within 60 mV of drive (systematic offset about -1 mV). The
* bypass caps lift the mirror pole clear of the 6 MHz crossover and leave the noise at 1 MHz.
xm3 mirror mirror mirror_source vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror 0.69 V at ss_cold
xm4 drive mirror drive_source vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrs3 mirror_source vssa vssa sky130_fd_pr__res_high_po w=0.35 l=69.4 $ 70 kohm, 0.14 V
xrs4 drive_source vssa vssa sky130_fd_pr__res_high_po w=0.35 l=69.4
xcb3 mirror_source vssa sky130_fd_pr__cap_mim_m3_1 w=13.93 l=13.93 $ 0.4 pF, corner 5.7 MHz
xcb4 drive_source vssa sky130_fd_pr__cap_mim_m3_1 w=13.93 l=13.93

* OUTPUT STAGE
xm6 o drive vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, saturated at o = 0.13 V
xm7_1 o bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 7 units, pull-up for the 15 fC edge
xm7_2 o bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_3 o bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_4 o bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_5 o bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_6 o bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm7_7 o bias_p vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The feedback factor at x is about 0.1, so a small Miller capacitor is enough and needs no
* nulling resistor (right-half-plane zero near 400 MHz).
xcm drive o sky130_fd_pr__cap_mim_m3_1 w=5.62 l=5.62 $ 65 fF, crossover 6 MHz

* FEEDBACK R1 C1
xr1_1 xfb r1_1 vssa sky130_fd_pr__res_high_po w=0.35 l=243.37 $ 6 x 243 kohm, 1.46 Mohm
xr1_2 r1_1 r1_2 vssa sky130_fd_pr__res_high_po w=0.35 l=243.37
xr1_3 r1_2 r1_3 vssa sky130_fd_pr__res_high_po w=0.35 l=243.37
xr1_4 r1_3 r1_4 vssa sky130_fd_pr__res_high_po w=0.35 l=243.37
xr1_5 r1_4 r1_5 vssa sky130_fd_pr__res_high_po w=0.35 l=243.37
xr1_6 r1_5 o vssa sky130_fd_pr__res_high_po w=0.35 l=243.37
xc1 xfb o sky130_fd_pr__cap_mim_m3_1 w=10.41 l=10.41 $ 0.223 pF, tau1 326 ns with the amplifier rise

* LADDER
* R3 is three times R2 to limit loading. The ladder and tau1 are scaled to 0.75 of the plan,
* because the amplifier rise of about 110 ns adds to the peaking time. R2 must not drop further,
* since the output pull-up also feeds the ladder during the 15 fC edge.
xr2 o n2 vssa sky130_fd_pr__res_high_po w=0.35 l=103.34 $ 104 kohm
xc2 n2 vssa sky130_fd_pr__cap_mim_m3_1 w=22.03 l=22.03 $ 1.0 pF
xr3 n2 sh vssa sky130_fd_pr__res_high_po w=0.35 l=311.51 $ 311 kohm
xc3 sh vssa sky130_fd_pr__cap_mim_m3_1 w=12.81 l=12.81 $ 0.338 pF, kT/C 111 uV at sh

* POWER-DOWN
xmpd_drive drive pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd_o o pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends norsa_shaper
