* two subcircuits with plain and device capacitors between csa and x
.subckt other csa x
c1 csa x 100f
.ends other
.subckt norsa_core vdda vssa vin vfb csa x vgf
xcc1 x csa sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
c1 csa x 2.5f
c2 x csa 0.75F
C3 csa
+ x 1e-15 $ continued card
c4 csa vssa 40f
c5 vfb csa 1.25fF
c6 x vin 3f
.ends norsa_core
