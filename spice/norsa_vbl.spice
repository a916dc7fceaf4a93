.subckt norsa_vbl vdda vssa vbl pd_a

* DIVIDER
* Four tenths of VDDA, so the shaper's output rests near 0.18 V at ss_cold, where the follower
* takes 0.47 V. Twenty equal segments of 200 kohm match to about 0.3% each, and the
* divider's 1 Mohm output settles within the reset.
xmtop ntop pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr1 ntop nd1 vssa sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kohm
xr2 nd1 nd2 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr3 nd2 nd3 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr4 nd3 nd4 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr5 nd4 nd5 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr6 nd5 nd6 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr7 nd6 nd7 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr8 nd7 nd8 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr9 nd8 nd9 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr10 nd9 nd10 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr11 nd10 nd11 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr12 nd11 vbl vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr13 vbl nb1 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr14 nb1 nb2 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr15 nb2 nb3 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr16 nb3 nb4 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr17 nb4 nb5 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr18 nb5 nb6 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr19 nb6 nb7 vssa sky130_fd_pr__res_high_po w=0.35 l=200
xr20 nb7 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=200

* POWER-DOWN
xmoff vbl pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends norsa_vbl
