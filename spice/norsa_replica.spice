.subckt norsa_replica vdda vssa vrep vgf rst pd_a pdb_a vbn vbps gsink gload vcn vcp vrepg vgfd
* vrepg and vgfd are the gates of the two loops, joined to vrep and vgf at the top level;
* the stability testbench opens the loops there

* INPUT BRANCH COPY
* Two fingers in ten of every core branch device, on the core's own gate levels, so the copy
* holds M1's current density and drain level. Two fingers give 0.9 uA to slew vrep at wake-up.
xmr foldr vrepg vdda vdda sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=4 ad=11.6 as=17.4 pd=84 ps=126 $ M1 copy of 40 um2
xmrsink foldr gsink nrsource vssa sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
xrrsink1 nrsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrrsink2 nrsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xmrcasn vrep vcn foldr vssa sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.6 ps=5.2
xmrcasp vrep vcp rload vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.29 as=0.58 pd=2.6 ps=5.2
xmrload rload gload vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=5 nf=2 ad=0.29 as=0.58 pd=2.6 ps=5.2
* unity-gain loop, dominant pole here
xcrep vrep vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* GATE BIAS DIODE
* twelve Mf units, about 0.25 nA each at the replica gate drive
xmd1 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd2 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd3 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd4 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd5 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd6 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd7 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd8 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd9 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd10 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd11 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmd12 gd vgfd vrep vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
* 3 nA from a stack of ten long pfets on vbps, the long stacks' own unit line
xmdi1 gd vbps ndi1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi2 ndi1 vbps ndi2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi3 ndi2 vbps ndi3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi4 ndi3 vbps ndi4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi5 ndi4 vbps ndi5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi6 ndi5 vbps ndi6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi7 ndi6 vbps ndi7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi8 ndi7 vbps ndi8 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi9 ndi8 vbps ndi9 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi10 ndi9 vbps vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* While rst is high the diode gets about 40 times its current, which charges gd from power-down,
* and the boost then fades over some 5 us (BOOST RELEASE below), so vgf settles from above
xmdb gd ngb ndb vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmdbp ndb pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* sets the diode loop near 70 kHz, well below the follower pole
xcgd gd vssa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* GATE BIAS FOLLOWER
* native device, so gd stays near vgf and the stack fits at ss_cold; the kit bins it at this size
xmfol vdda gd vgf vssa sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* two units, the follower pole near 0.9 MHz with about 5 pF on vgf
xmfols1 vgf vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmfols2 vgf vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
* holds vgf against the pulse on csa through the gates of Mf and Mc
xcvgf vgf vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* RESET AND POWER-DOWN
xrstp rstb_a rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ long, rst from VDDD may sit 0.2 V below VDDA
xrstn rstb_a rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ overrides the weak pfet
xmvgfup vgf pdb_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
xmrepdn vrep pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BOOST RELEASE
* At 40 times its current the diode loop crosses over above the follower's pole. Cut at once when
* rst fell, the boost left gd running 130 mV below its level before vgf followed, and the 3 nA
* stack took some 9 us to lift it back, so csa was still moving at ready and the output left the
* 5 mV band at 10 nA (wake bench, ff transistors at 1.62 V and 0 C). The boost's gate ngb sits on
* vbps while rst is high, and from the fall of rst an RC of 17 us pulls it towards VDDA, at
* first at VDDA less vbps (0.9 to 1.15 V) over 17 us, some 55 to 65 mV/us, so the boost fades by a
* decade every 1.5 us or so and the loop follows it. A pull-up from vbps instead moved with the
* corner: fast enough for ss at 1.98 V and 70 C, it was too slow for ff at 1.98 V and 70 C with
* resistors high.
xmngn vbps rst_a ngb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ on rst_a, since from rst at VDDD 1.42 V under VDDA 1.98 V it stayed off and gd never charged
xmngp vbps rstb_a ngb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ for the high vbps of ff_hot
xcngb vdda ngb sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, with the resistor the fade's 17 us
xrngu vdda nngu vssa sky130_fd_pr__res_high_po w=0.35 l=9150 $ 8.5 Mohm, where a current pull-up moved with the corner
xmngs ngb rst_a nngu vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off while rst is high, so vbps carries no pull-up current
xrsta_p rst_a rstb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrsta_n rst_a rstb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends norsa_replica
