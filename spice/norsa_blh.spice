.subckt norsa_blh vdda vssa vout vbl x blf rst rsw pd_a pdb_a vbn vbp

* CONTROL INVERTERS
* Every switch and gate of the holder is 0.5 um long: at 0.15 um their off currents came to some
* 100 nA in power-down at ff_hot (powerdown bench), against 27 nA for the rest of the channel.
* rst and blf come from VDDD, which may sit 0.2 V below VDDA
xrstp rstb_a rst vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, leaks pA with rst at VDDA - 0.2 V
xrstn rstb_a rst vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overrides the weak pfet
xrsta_p rst_a rstb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrsta_n rst_a rstb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xblfp blfb_a blf vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblfn blfb_a blf vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblfa_p blf_a blfb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xblfa_n blf_a blfb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* work_a is high while neither rst nor blf is, the working mode
xworkp1 nworkp rst_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xworkp2 work_a blf_a nworkp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xworkn1 work_a rst_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xworkn2 work_a blf_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwork_p workb_a work_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwork_n workb_a work_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fast_a is blf and not rst, so that the switches of the auto-zero open before those of the
* fast loop close, whatever the order in which rst and blf arrive
xfastp1 nfastp blfb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastp2 fast_a rst_a nfastp vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfastn1 fast_a blfb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfastn2 fast_a rst_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfast_p fastb_a fast_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_n fastb_a fast_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* after_a rises only once rst_a has fallen, and idle_a is high outside rst and blf, later than
* the switches of either phase have opened
xaftp after_a rst_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xaftn after_a rst_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidlep1 nidlep rst_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidlep2 idle_a fast_a nidlep vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidlen1 idle_a rst_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidlen2 idle_a fast_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INPUT LIMITER
* vout reaches the transconductor through an nfet whose current saturates at a few nA, so the
* input node follows a pulse at a few mV/us and a slow drift or a fall at once. The limiter
* carries no DC current, so it adds no offset. It is bypassed for the fast loop.
xmlim vout vlim g vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcg g vssa sky130_fd_pr__cap_mim_m3_1 w=49.6 l=49.6 $ 5 pF, with the working pair's gate about 8 pF, for a rise of a few mV/us
* The limiter's gate sits one diode drop above vbl, so a pulse does not lift it and a fall of
* vout below g opens the limiter wide.
xmlimd vlim vlim vbl vssa sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The diode's current is taken back out of vbl by a matched sink, so that vbl stays at its
* divider's ratio within about 0.4 mV in the working mode.
xmlds1 nmls1 vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlds2 nmls2 vbn nmls1 vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlds3 nmls3 vbn nmls2 vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlds4 nmls4 vbn nmls3 vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlds5 vbl vbn nmls4 vssa sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcvlim vlim vssa sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 0.2 pF, see the pull-up below
xmld1 nmld1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld2 nmld2 vbp nmld1 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld3 nmld3 vbp nmld2 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld4 nmld4 vbp nmld3 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld5 nmld5 vbp nmld4 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmld6 vlim vbp nmld5 vdda sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* During the reset vlim is pulled up, because a few nA would take hundreds of us to charge it
* from power-down. Its current then flows into vbl, which the fast reference holds until the
* reset ends. The pull-up leaves vlim some 200 mV above its level at 4 nA, and the excess diode
* current into vbl decays as C nUT/t, so vlim carries 0.2 pF rather than 1 pF: with 1 pF, vbl
* was still 3 mV high at ready.
xmlimup1 nlimup rstb_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA into the diode
xmlimup2 vlim pd_a nlimup vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbyn vout bypass_a g vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbyp vout bypassb_a g vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BYPASS DRIVE
* The bypass closes when blf rises and opens about 2 us after blf falls. The delay dates from the
* holder whose fast pair sat on g, when the fast tail's turn-off had to pass into vout rather
* than into g; it was kept, and the wake-up was judged with it. bypass_a is blf or its copy
* delayed by 1 Mohm and 2 pF.
xrbyd blf_a nbyd vssa sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm
xcbyd nbyd vssa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
xbydp1 nbydp blf_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbydp2 bypassb_a nbyd nbydp vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar on the slow edge
xbydn1 bypassb_a blf_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbydn2 bypassb_a nbyd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbyap bypass_a bypassb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbyan bypass_a bypassb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE INPUTS
* The working pair sees vbl through 300 kohm and 1 pF, which keep the swings of its tail out of
* the divider that makes vbl.
xrgb vbl gb vssa sky130_fd_pr__res_high_po w=0.35 l=300 $ 300 kohm
xcgb gb vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* FAST REFERENCE
* vbl's divider is 4 Mohm and settles in some 8 us from power-down. A second divider of twenty
* 20 kohm segments, 4.5 uA, holds it while rst is high and lets go when Mf is released, so that
* vbl has settled on its own divider before ready.
* own drive, since the 40 um top switch would slow rstb_a, and with it the auto-zero's release
xfrn nfrn rst_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfrp nfrn rst_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfr_p fr_a nfrn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfr_n fr_a nfrn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* wide top switches, whose resistance would otherwise lower the tap by a millivolt or more; 0.5 um
* long, since at 0.15 um they leaked 180 nA in power-down at ff_hot
xfrtop1 nfrt1 pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xfrtop2 nfrt2 nfrn nfrt1 vdda sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrf1 nfrt2 nf1 vssa sky130_fd_pr__res_high_po w=0.35 l=20 $ 20 kohm
xrf2 nf1 nf2 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf3 nf2 nf3 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf4 nf3 nf4 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf5 nf4 nf5 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf6 nf5 nf6 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf7 nf6 nf7 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf8 nf7 nf8 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf9 nf8 nf9 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf10 nf9 nf10 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf11 nf10 nf11 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf12 nf11 gbf vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf13 gbf ng1 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf14 ng1 ng2 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf15 ng2 ng3 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf16 ng3 ng4 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf17 ng4 ng5 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf18 ng5 ng6 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf19 ng6 ng7 vssa sky130_fd_pr__res_high_po w=0.35 l=20
xrf20 ng7 vssa vssa sky130_fd_pr__res_high_po w=0.35 l=20
xtgfn gbf fr_a vbl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtgfp gbf nfrn vbl vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WORKING TRANSCONDUCTOR
* It runs at one constant tail current from the release of rst on, so that no current step
* reaches its mirror nodes at ready. Its tail is boosted while rst is high, which charges the
* mirror nodes from power-down. The pair is wide for its area, so that it stays in weak
* inversion under the boost and keeps the offset it has at the working current. The mirrors keep
* L = 10 um: at 40/2.5 um their output currents moved with the drain level, and the output rose
* by 4 mV over 20 us after ready.
xmpa da gw tail vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 400 um2, 0.55 mV sigma(VT)
xmpb db gb tail vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=5 ad=23.2 as=23.2 pd=160.58 ps=160.58
* The g side sees g in the working mode. While rst is high its own outputs drive it, so that it
* settles where the transconductor is balanced, and while blf is high it is tied to the
* reference, so that the errors of the fast loop do not starve a mirror chain.
xmgwn g work_a gw vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgwp g workb_a gw vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgwtn gb fast_a gw vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgwtp gb fastb_a gw vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* working tail, three long pfets in series on the unit line, about 3.5 nA
xmtw1 ntw1 vbp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtw2 ntw2 vbp ntw1 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmtw3 tail vbp ntw2 vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* boost while rst is high, a local diode fed 0.4 of a unit and pulled off when rst falls
xmtb tail vwb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwbd vwb vwb vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwbs vwb rst_a nwb vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmwbf nwb vbn vssa vssa sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.46 as=0.46 pd=3.78 ps=3.78 $ 0.4 of a unit
xmwbu vwb rst_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off at once when rst falls
* vh swings over the whole supply, because the output device's gate reaches 0.3 V at ss_cold
* with 20 nA of leakage, so vh is driven by mirrors rather than from the pair's drain.
xmna da da vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 um2 each, for the held offset
xmna2 dp da vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb db db vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnb2 wsb db vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* The a side reaches vh through two mirrors and the b side through one, so after the boost the
* a side's current relaxes later and its excess lifted the output by 3 mV over 20 us after
* ready. 1 pF on db gives the b side a lag of its own (2 pF overshot).
xcdb db vssa sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xmpp dp dp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpp2 wsa dp vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* output steering: into vh in the working mode, into gw while rst is high, and into the rails
* while blf is high, when the mirror nodes still relax from the boost
xmwsan wsa work_a vh vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwsap wsa workb_a vh vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwsad wsa blf_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwsbn wsb work_a vh vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwsbp wsb workb_a vh vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwsbu wsb blfb_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwzan wsa rst_a gw vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwzap wsa rstb_a gw vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwzbn wsb rst_a gw vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmwzbp wsb rstb_a gw vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FAST TRANSCONDUCTOR
* It runs while rst or blf is high. While rst is high it is wired as a follower onto its own a
* gate, with its b gate on gb, and the series capacitor from pz (then on gw) stores its offset
* against the working transconductor's balance point. Once rst has fallen pz is on g, and while
* blf is high the outputs reach vh, so the fast loop settles g where the working loop will hold
* it, whatever the two offsets. At ready the outputs are let go before the tail stops.
xmfa fda gfa ftail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ W/L of the 20/20 pair it replaces, same gm; small, since its offset is zeroed
xmfb fdb gfb ftail vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcaz pz gfa sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF, some 20 times the gate at gfa
* gfa is tied to pz unless a reset has ended within the last 15 us or so, that is in the working
* mode and at any operating point where blf is high without a reset before it (the stability
* bench), so that gfa always has a level. A reset charges nzh at once, and 10 Mohm on 2.3 pF
* take it down only after blf has ended; the resistor is cut in power-down.
xmzhup nzh rstb_a vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrzh nzh nzhr vssa sky130_fd_pr__res_high_po w=0.35 l=10770 $ 10 Mohm
xmzhpd nzhr pdb_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xczh nzh vssa sky130_fd_pr__cap_mim_m3_1 w=33.9 l=33.9 $ 2.3 pF
xzhp zh_a nzh vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, little crowbar on the slow edge
xzhn zh_a nzh vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmzh gfa zh_a pz vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpzrn gw rst_a pz vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpzrp gw rstb_a pz vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpzbn g after_a pz vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nfet alone, g sits near 0.65 V
xmgfbn gb workb_a gfb vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmgfbp gb work_a gfb vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* fast tail, a local diode fed three units, for 50 mV/us on the integrator
xmtf ftail vff vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=1.5 ad=0.61 as=0.61 pd=4.78 ps=4.78
xmffd vff vff vdda vdda sky130_fd_pr__pfet_01v8 w=2.1 l=1.5 ad=0.61 as=0.61 pd=4.78 ps=4.78
xmffr vff rst_a nff vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmffb vff blf_a nff vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmff nff vbn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three units
xmffu1 nffu rst_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off at once when both are low
xmffu2 vff blf_a nffu vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfna fda fda vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfna2 fdp fda vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfnb fdb fdb vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfnb2 fout fdb vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfpp fdp fdp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, so the copy stays saturated at 1 uA
xmfpp2 fout fdp vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
* The two copies share one output node, which reaches vh through one gate while blf is high and
* gfa through another while rst is high. Their uA currents then never reach vh apart: with a
* steering gate each, a few ns between the two turning off at ready left 18 fC on the integrator,
* and the output rose by 3 mV.
xmfsan fout fast_a vh vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfsap fout fastb_a vh vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfzan fout rst_a gfa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmfzap fout rstb_a gfa vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* weak, so that the output node has a level in the working mode without pulling vh at ready
xmfidle fout idle_a vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INTEGRATOR
* pfet gate to VDDA, inverted at every level the output device conducts at; three times the
* first 20 pF, so that the working loop near 1 kHz runs at a tail of nA rather than a fraction
xcint1 vdda vhc vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=20 nf=8 ad=17.4 as=20.3 pd=129.2 ps=154.2 $ about 20 pF
xcint2 vdda vhc vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=20 nf=8 ad=17.4 as=20.3 pd=129.2 ps=154.2 $ about 20 pF
xcint3 vdda vhc vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=20 nf=8 ad=17.4 as=20.3 pd=129.2 ps=154.2 $ about 20 pF
* The transconductors' current reaches the capacitor through 13 kohm, a zero near 200 kHz that
* lifted the fast loop's phase margin from 54 to 64 deg at ss_cold (70 deg with the zeroed fast
* loop) and let its tail grow from two units to three: the fast loop then settles before ready at every corner. At 26.5 kohm the
* zero sat inside the loop's band and left a slow tail of 5 to 10 mV at 10 nA. The working loop
* near 1 kHz does not see it.
xrz vh vhc vssa sky130_fd_pr__res_high_po w=0.35 l=13 $ 13 kohm

* OUTPUT
* long device near 0.7 V of overdrive, so its current noise into x stays small
xmout x vh nout vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmouts nout pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRESET
* While rst is high, the integrator's node vhc is held by sixteen copies of the output device at
* 3/8 of a unit each, so that it starts near the current of 1 to 10 nA (operating points: between
* the two at tt, 4 mV past the 1 nA level at ss_cold, near the 10 nA level at ff_hot). Sixteen
* rather than eight, so that the 60 pF settle within the reset (about 40 kohm). The copies draw
* only during the reset.
xmpr1 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr2 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr3 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr4 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr5 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr6 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr7 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr8 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr9 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr10 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr11 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr12 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr13 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr14 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr15 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpr16 vpre vpre npre vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmprs npre pd_a vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk vpre rst_a nprk vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk1 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk2 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk3 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk4 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk5 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmprk6 nprk vbn vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtgn vhc rst_a vpre vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, its leakage at 70 C would sit on the integrator
xmtgp vhc rstb_a vpre vdda sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
* The local diodes of the boost and the fast tail are held off, since rst is high then.
xmwbpd vwb pdb_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmffpd vff pdb_a vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vhc rests at VSSA in power-down, so that on waking the preset's copies pull it up with several
* uA each rather than the sink pulling 60 pF down with its 6 uA.
xmpredn vpre pd_a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STORED GATES PRESET
* gw, pz and gfa store the auto-zero and have no driven level of their own in power-down. They
* are held at vbl in power-down and until the core's switches open (rsw), so that the auto-zero
* starts from the offsets alone, however long the power-down and after a supply ramp. vbl sits at
* VSSA in power-down and follows the fast reference from the fall of pd.
xmprgw gw rsw vbl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ nfet alone, vbl sits near 0.7 V
xmprpz pz rsw vbl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmprgfa gfa rsw vbl vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* MIRROR CHARGE
* In power-down the working pair's mirror nodes da, db and dp keep whatever a sleep or a supply
* ramp left on them, and at 0.4 of a unit their 100 um2 diodes took most of the auto-zero to slew
* to their levels, so the stored balance followed that history. While rsw is high two more units,
* five times the boost's own feed, charge its diode, so the mirrors reach their levels before the
* stored gates are let go. The feed draws nothing in power-down, where vbn is at VSSA. These
* devices sit at the end of the netlist, so no earlier mismatch draw moves.
xmwbr vwb rsw nwbr vssa sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the size of xmwbs, 0.5 um long like every switch here
xmwbf2 nwbr vbn vssa vssa sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units

.ends norsa_blh
