.subckt norsa_core vdda vssa vin vfb csa x vgf rsw gsink gload vcn vcp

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

* CASCODES AND LOAD
* Ten equal fingers in each branch device, so the replica copies one finger exactly
* weak inversion at 4 uA, Vds,sat near 0.1 V
xmcasn csa vcn fold vssa sky130_fd_pr__nfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.5
xmcasp csa vcp load vdda sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.5
* Vov near 0.25 V for low gm at 4 uA
xmload load gload vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=5 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.5

* FEEDBACK PAIR
* vfb is joined to vin at the top level; the stability testbench opens the loop there
* Cf unit of 250 fF, bottom plate on csa. The gate capacitance of the seventeen Mf and Mc units
* at csa must stay small beside Cf, or the amplifier's rise and the peak gain follow the leakage.
xcf vfb csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
* weak-inversion triode, 10 nA at 0.12 V, the replica diode's unit. Smaller units cut the gate load
* on csa but left the pole-zero ratio no better matched over the mismatch run.
xmf vfb vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=5 ad=1.16 as=1.16 pd=8.6 ps=8.6

* POLE-ZERO COPY
xcc1 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc2 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc3 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc4 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc5 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc6 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc7 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc8 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc9 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc10 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc11 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc12 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc13 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc14 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc15 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
xcc16 x csa sky130_fd_pr__cap_mim_m3_1 w=10.94 l=10.94
* Each Mc is 2.5% wider than Mf. Over the mismatch run at 1 nA the ratio fell short more often
* than it overshot, and an undershoot is what the shaper's output can't hide.
xmc1 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc2 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc3 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc4 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc5 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc6 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc7 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc8 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc9 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc10 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc11 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc12 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc13 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc14 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc15 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8
xmc16 x vgf csa vssa sky130_fd_pr__nfet_01v8_lvt w=4.1 l=5 ad=1.19 as=1.19 pd=8.8 ps=8.8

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

.ends norsa_core
