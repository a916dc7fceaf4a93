.subckt norsa_core_bias vdda vssa vin csa rst_core rst pd_a pdb_a boost_a boost_b vbn vbp rsw gsink gload vcn vcp

* SINK GATE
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
xmsinkb nsink hold gsink vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ only 0.8 V of V_GS at ss_cold, gsink must track nsink through the reset
xmsinkbd gsink holdb gsink vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ dummy, takes back the channel charge that the bypass leaves on gsink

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

* LOAD GATE
xmloadd nload nload vdda vdda sky130_fd_pr__pfet_01v8 w=3.3 l=5 ad=0.96 as=0.96 pd=7.2 ps=7.2 $ 1:4 mirror, trimmed for 4 uA
xmloadf nload vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xrloadf nload gload vssa sky130_fd_pr__res_high_po w=0.35 l=860
xcloadf vdda gload vdda vdda sky130_fd_pr__pfet_01v8_lvt w=40 l=20 nf=2 ad=5.8 as=11.6 pd=43 ps=86
* both filter bypasses are nfets, the load gate sits too low for a pfet
xmloadb nload hold gload vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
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
xmcnd ncn ncn vssa vssa sky130_fd_pr__nfet_01v8 w=0.7 l=16 ad=0.2 as=0.2 pd=2 ps=2
xmcnf ncn vbp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
* The white noise of the vcn diode and its feed cost 95 e- of ENC, most of it between
* 0.3 and 3 MHz, so vcn is filtered near 20 kHz and bypassed during reset like the sink gate.
xrcnf ncn vcn vssa sky130_fd_pr__res_high_po w=0.35 l=3550 $ 3.5 Mohm
xccnf vssa vcn vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20 l=14 nf=2 ad=2.9 as=5.8 pd=21.6 ps=43.2 $ 2 pF, small enough for the 1 uA diode to charge within the reset
xmcnb ncn hold vcn vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ vcn near 1 V at ss_cold leaves it little V_GS, hence the width
xmcnbd vcn holdb vcn vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ dummy, takes back the bypass's channel charge
xmcpd vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.6 ps=2.6
xmcpf vcp vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.6 ps=8.6
xmcpoff vcp pdb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6

* SWITCH DRIVE
* rsw = rst_core or pd, rail to rail on VDDA, closes the seventeen switches of the drawn core
xnorp1 nor1 rst_core vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnorp2 rswb pd_a nor1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xnorn1 rswb rst_core vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnorn2 rswb pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvp rsw rswb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xinvn rsw rswb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hold = rst or pd, for the filter bypasses and the hold switch
xhnorp1 hnor1 rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xhnorp2 holdb pd_a hnor1 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xhnorn1 holdb rst vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhnorn2 holdb pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhinvp hold holdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
xhinvn hold holdb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FEEDBACK HOLD
* The core's own switches open with rst_core, a few clocks before rst, so that the shaper
* leaves the reset linear: x is then free and the op amp settles it at vrep. This switch keeps
* vin on csa until rst falls, when Mf takes the leakage. It is the unit of the core's switches.
xhold vin hold csa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
* long pull-down to keep its off-state leakage at csa small
xmpd csa pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmcnoff vcn pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends norsa_core_bias
