.subckt norsa_core vdda vssa vin vfb csa x vgf rst pd_a pdb_a boost_a boost_b vbn vbp gsink gload vcn vcp

* INPUT DEVICE
* region III match at 40 uA, L for the ss_cold and ff_hot headroom of vgf
xm1 fold vin vdda vdda sky130_fd_pr__pfet_01v8 w=400 l=0.5 nf=20 ad=58 as=64 pd=424 ps=448

* FOLD SINK
* Vov near 0.15 V and 0.1 V of degeneration keep the sink noise low and still fit under csa at
* ss_cold. Ten equal fingers, each with its own 22 kohm, so the replica copies one finger exactly.
xmsink fold gsink nsource vssa sky130_fd_pr__nfet_01v8 w=60 l=4 nf=10 ad=8.7 as=10.4 pd=63 ps=75
xrsink1 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink2 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink3 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink4 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink5 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink6 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink7 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink8 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink9 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
xrsink10 nsource vssa vssa sky130_fd_pr__res_high_po w=0.35 l=22
* two diode cells and two feed units, 44 fingers' worth of current density
xmsinkd1 nsink nsink nds1 vssa sky130_fd_pr__nfet_01v8 w=1.63 l=4 ad=0.47 as=0.47 pd=3.9 ps=3.9 $ trimmed for 44 uA
xrsinkd1 nds1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=104 $ 44 times the ten fingers in parallel
xmsinkf1 nsink vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmsinkd2 nsink nsink nds2 vssa sky130_fd_pr__nfet_01v8 w=1.63 l=4 ad=0.47 as=0.47 pd=3.9 ps=3.9 $ trimmed for 44 uA
xrsinkd2 nds2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=104 $ 44 times the ten fingers in parallel
xmsinkf2 nsink vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6

* Filter the sink gate to a few kHz, because the mirror noise is multiplied by 22 here
xrsinkf nsink gsink vssa sky130_fd_pr__res_high_po w=0.35 l=1720 $ 1.6 Mohm
xcsinkf vssa gsink vssa vssa sky130_fd_pr__nfet_01v8_lvt w=60 l=20 nf=3 ad=8.7 as=11.6 pd=65 ps=87 $ 10 pF of inverted gate
xmsinkb nsink rsw gsink vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* For about 2 us after pd falls, six more diode cells fed from a resistor charge the filter at
* about four times the current. The feed stays off the shared bias lines, so ending the boost
* kicks nothing there, and the bypass stays closed for 7 us more until rst falls.
xmsinkdb1 nsinkb nsink ndsb1 vssa sky130_fd_pr__nfet_01v8 w=1.63 l=4 ad=0.47 as=0.47 pd=3.9 ps=3.9
xrsinkdb1 ndsb1 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=104
xmsinkdb2 nsinkb nsink ndsb2 vssa sky130_fd_pr__nfet_01v8 w=1.63 l=4 ad=0.47 as=0.47 pd=3.9 ps=3.9
xrsinkdb2 ndsb2 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=104
xmsinkdb3 nsinkb nsink ndsb3 vssa sky130_fd_pr__nfet_01v8 w=1.63 l=4 ad=0.47 as=0.47 pd=3.9 ps=3.9
xrsinkdb3 ndsb3 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=104
xmsinkdb4 nsinkb nsink ndsb4 vssa sky130_fd_pr__nfet_01v8 w=1.63 l=4 ad=0.47 as=0.47 pd=3.9 ps=3.9
xrsinkdb4 ndsb4 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=104
xmsinkdb5 nsinkb nsink ndsb5 vssa sky130_fd_pr__nfet_01v8 w=1.63 l=4 ad=0.47 as=0.47 pd=3.9 ps=3.9
xrsinkdb5 ndsb5 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=104
xmsinkdb6 nsinkb nsink ndsb6 vssa sky130_fd_pr__nfet_01v8 w=1.63 l=4 ad=0.47 as=0.47 pd=3.9 ps=3.9
xrsinkdb6 ndsb6 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=104
xmsinkds nsink boost_a nsinkb vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrsinkfb vdda nsinkfb vssa sky130_fd_pr__res_high_po w=0.35 l=180 $ about 6 uA from the supply
* long switches and a clamp, because leakage into nsink is multiplied by 22 in the sink at ff_hot
xmsinkfs nsink boost_b nsinkfb vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmsinkoff nsink pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* CASCODES AND LOAD
* Ten equal fingers in each branch device, so the replica copies one finger exactly
* weak inversion at 4 uA, Vds,sat near 0.1 V
xmcasn csa vcn fold vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.5
xmcasp csa vcp load vdda sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.5
* Vov near 0.25 V for low gm at 4 uA
xmload load gload vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=5 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.5
xmloadd nload nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2 $ 1:4 mirror, trimmed for 4 uA
xmloadf nload vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrloadf nload gload vssa sky130_fd_pr__res_high_po w=0.35 l=860
xcloadf vdda gload vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=20 nf=2 ad=5.8 as=11.6 pd=43 ps=86
* both filter bypasses are nfets, the load gate sits too low for a pfet
xmloadb nload rsw gload vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* eight load diode copies fed from a resistor during the boost, as for the sink
xmloaddb1 nloadb nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2
xmloaddb2 nloadb nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2
xmloaddb3 nloadb nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2
xmloaddb4 nloadb nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2
xmloaddb5 nloadb nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2
xmloaddb6 nloadb nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2
xmloaddb7 nloadb nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2
xmloaddb8 nloadb nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2
xmloadds nload boost_b nloadb vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xrloadfb nloadfb vssa vssa sky130_fd_pr__res_high_po w=0.35 l=76 $ about 8 uA to the supply return
xmloadfs nload boost_a nloadfb vssa sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmloadoff gload pdb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* CASCODE GATES
* The replica takes all four gate levels of the core, so its branch copies one finger exactly.
* vcn puts the fold node near 0.33 V, so the degenerated sink stays saturated.
xmcnd vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.7 l=16 ad=0.2 as=0.2 pd=2 ps=2
xmcnf vcn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmcpd vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmcpf vcp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmcpoff vcp pdb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* FEEDBACK PAIR
* vfb is joined to vin at the top level; the stability testbench opens the loop there
* Cf unit of 100 fF, bottom plate on csa
xcf vfb csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
* weak-inversion triode, 10 nA at 0.12 V, L under 10 um
xmf vfb vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6

* POLE-ZERO COPY
xcc1 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc2 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc3 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc4 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc5 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc6 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc7 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc8 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc9 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc10 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc11 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc12 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc13 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc14 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc15 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xcc16 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xmc1 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc2 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc3 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc4 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc5 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc6 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc7 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc8 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc9 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc10 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc11 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc12 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc13 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc14 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc15 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmc16 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6

* RESET SWITCHES
* minimum switches, the same unit across Mf and each Mc so the injected charge scales with N
xsf vfb rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc1 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc2 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc3 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc4 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc5 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc6 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc7 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc8 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc9 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc10 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc11 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc12 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc13 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc14 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc15 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsc16 x rsw csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SWITCH DRIVE
* rsw = rst or pd, rail to rail on VDDA
xnorp1 nor1 rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnorp2 rswb pd_a nor1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnorn1 rswb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn2 rswb pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp rsw rswb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xinvn rsw rswb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
* long pull-down to keep its off-state leakage at csa small
xmpd csa pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcnoff vcn pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
cwvin vin vssa 40f
cwcsa csa vssa 40f
cwx x vssa 40f
cwvgf vgf vssa 30f
cwbot csa vssa 20f

.ends norsa_core
