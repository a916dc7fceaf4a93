.subckt norsa_slowbias vdda vssa vn vp pd_a pdb_a vbps vbns

* UNIT LINES OF THE SLOW AND SWITCHED LOADS
* The long nA stacks (the replica's gate-bias feed, the holder's tail and its limiter diode's
* pull-up) settle for tens of us after a long power-down, and their channel charge moves with
* them. The holder's switched sinks (preset, boost feeds and fast tail) kick their line when rst
* falls and at ready. On the 1 Mohm filters of vbp and vbn both moved the lines that every block
* mirrors for tens of us after ready, so each group has a unit line of its own here, with no
* filter: a unit diode takes such a current back within a fraction of a us. The blocks fed from
* vbps and vbns are those whose noise reaches the output least (design notes, section Wake-up
* after a long power-down and after power-up). This block is the last of the channel, so that
* adding it moves no earlier device's mismatch draw.

* VBPS LINE, the long stacks
xmsp1 vbps vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of xm1 give 1.0 uA
xmsp2 vbps vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp3 vbps vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsp4 vbps vn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmspd vbps vbps vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the pfet unit, so the stacks keep the currents that vbp gave them

* VBNS LINE, the switched sinks
xmsn1 vbns vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies of xm4 give 1.0 uA
xmsn2 vbns vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsn3 vbns vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsn4 vbns vp vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsnd vbns vbns vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the nfet unit, so the sinks keep the currents that vbn gave them

* POWER-DOWN CLAMPS, as on vbn and vbp
xmspc vbps pdb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsnc vbns pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends norsa_slowbias
