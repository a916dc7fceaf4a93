.subckt norsa_blh vdda vssa vout vbl x blf rst pd_a pdb_a vbn vbp

* CONTROL INVERTERS
* rst and blf come from VDDD, which may sit 0.2 V below VDDA
xrstp rstb_a rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, leaks pA with rst at VDDA - 0.2 V
xrstn rstb_a rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the weak pfet
xrsta_p rst_a rstb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsta_n rst_a rstb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xblfp blfb_a blf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblfn blfb_a blf vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblfa_p blf_a blfb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblfa_n blf_a blfb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT LIMITER
* vout reaches the transconductor through an nfet whose current saturates near 7 nA, so the
* input node follows a pulse at a few mV/us and a slow drift at once. The limiter carries no
* DC current, so it adds no offset. It is bypassed for the fast loop.
xmlim vout vlim g vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg g vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF, with the pair's gate about 2 pF
* The limiter's gate sits one diode drop above vout, and its capacitor holds it through a pulse.
* The diode's current returns into vout, which the follower drives, and not into vbl.
xmlimd vlim vlim vout vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvlim vlim vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xmld1 nmld1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld2 nmld2 vbp nmld1 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld3 nmld3 vbp nmld2 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld4 nmld4 vbp nmld3 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld5 nmld5 vbp nmld4 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld6 vlim vbp nmld5 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* During the reset vlim is pulled up, because 7 nA would take some 15 us to charge it
xmlimup1 nlimup rstb_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA into the diode
xmlimup2 vlim pd_a nlimup vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbyn vout bypass_a g vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbyp vout bypassb_a g vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BYPASS DRIVE
* The bypass opens about 2 us after blf falls. The tail's step when the fast current stops would
* otherwise push g down through the pair's gate, and the limiter lets g rise only slowly.
xrbyd blf_a nbyd vssa sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm
xcbyd nbyd vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
xbydp bypassb_a nbyd vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar on the slow edge
xbydn bypassb_a nbyd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbyap bypass_a bypassb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyan bypass_a bypassb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE INPUT
* The tail swings by some 0.2 V when blf switches it, and the pair's gate would carry that into
* the divider that makes vbl. The resistor and capacitor keep it there.
xrgb vbl gb vssa sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm
xcgb gb vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* TRANSCONDUCTOR
* Weak inversion in both modes, so its offset is the same when blf switches the tail.
xmpa da g tail vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 400 um2, 0.55 mV sigma(VT)
xmpb db gb tail vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
* working tail, one long pfet on the unit line
xmtw tail vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FAST TAIL
* The fast tail mirrors a local diode fed while rst or blf is high. When blf falls its gate
* line is left to the diode, whose current on 2 pF falls off as 1/t over some microseconds, so
* the mirror nodes of the transconductor follow the tail down rather than relax after a step.
xmtf1 tail vfl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfd vfl vfl vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcfl vfl vdda sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
xmffr vfl rst_a nff vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmffb vfl blf_a nff vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff nff vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ 0.4 of a unit

* MIRRORS
* vh swings over the whole supply, because the output device's gate reaches 0.3 V at ss_cold
* with 20 nA of leakage.
xmna da da vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmna2 dp da vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb db db vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb2 vh db vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp dp dp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp2 vh dp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* INTEGRATOR
* pfet gate to VDDA, inverted at every level the output device conducts at
xcint vdda vh vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=20 nf=8 ad=17.4 as=20.3 pd=129.2 ps=154.2 $ about 20 pF

* OUTPUT
* long device near 0.7 V of overdrive, so its current noise into x stays small
xmout x vh nout vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmouts nout pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESET
* While rst is high, vh is held by eight copies of the output device at 3/8 of a unit each, so the
* integrator starts near the current of 1 to 10 nA. The copies draw only during the reset.
xmpr1 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr2 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr3 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr4 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr5 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr6 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr7 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr8 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprs npre pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprk vpre rst_a nprk vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmprk1 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk2 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk3 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtgn vh rst_a vpre vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, its leakage at 70 C would sit on the integrator
xmtgp vh rstb_a vpre vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
xmpreup vpre pdb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends norsa_blh
