.subckt norsa_replica vdda vssa vrep vgf rst pd_a pdb_a vbn vbp gsink gload vcn vcp vrepg vgfd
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
* 3 nA from a stack of ten long pfets on the unit line
xmdi1 gd vbp ndi1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi2 ndi1 vbp ndi2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi3 ndi2 vbp ndi3 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi4 ndi3 vbp ndi4 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi5 ndi4 vbp ndi5 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi6 ndi5 vbp ndi6 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi7 ndi6 vbp ndi7 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi8 ndi7 vbp ndi8 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi9 ndi8 vbp ndi9 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmdi10 ndi9 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* During reset the diode gets about 40 times its current, so vgf settles from above
xmdb gd vbp ndb vdda sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmdbr ndb rstb_a ndb2 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmdbp ndb2 pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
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

.ends norsa_replica
