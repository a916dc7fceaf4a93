.subckt norsa_buffer vdda vssa sh vout pd_a pdb_a vbn vbp

* FOLLOWER
* own n-well at vout, V_SG under 0.55 V at ss_cold
xmfol vssa sh vout vout sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=10 ad=15.95 as=17.4 pd=110.6 ps=121
* six units, 3 V/us into 2 pF
xmsrc vout vbp vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=2 nf=6 ad=3.48 as=4.64 pd=27.5 ps=33.6

* POWER-DOWN CLAMP
xmpd vout pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

.ends norsa_buffer
