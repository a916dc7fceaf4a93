* NORSA loop gain of the charge amplifier and of the shaper amplifier, 1 nA leakage
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdin 0 0
vrst rstin 0 0
* blf_on selects the holder's fast mode for its second probe
.param blf_on=0
vblf blfin 0 {blf_on*vddd}
xpd pdin pd vddd driver
xrst rstin rst vddd driver
xblf blfin blf vddd driver

* CHANNEL
* The top level is wired here block by block, so that each loop can be opened at a probe.
xdet vin detector il=1n q1=0 q2=0
xbias vdda 0 pd rst pd_a pdb_a boost_a boost_b vbn vbp norsa_bias
xcorebias vdda 0 vfb csa rst rst pd_a pdb_a boost_a boost_b vbn vbp rsw gsink gload vcn vcp norsa_core_bias
xcore vdda 0 vin vfb csa x vgf rsw gsink gload vcn vcp norsa_core
xreplica vdda 0 vrep vgf rst pd_a pdb_a vbn vbp gsink gload vcn vcp vrepg vgfd norsa_replica
xshaper vdda 0 xin x vrep o sh pd_a pdb_a vbn vbp norsa_shaper
xbuffer vdda 0 sh vout pd_a pdb_a vbn vbp norsa_buffer
xvbl vdda 0 vbl pd_a norsa_vbl
xholder vdda 0 vholder vbl x blf rst rsw pd_a pdb_a vbn vbp norsa_blh
* The holder also feeds x. For every probe but its own, the inductor and capacitor take away its
* input's AC, so that the other loops read as they do at the holder's bandwidth and above.
lholder vsense vholder 1e6
cholder vholder 0 1
cload vout 0 2p

* LOOP PROBES
* Each probe is a 0 V source from the forward input to the returning node and a current into
* the returning node. Charge amplifier: the gate of M1 against the feedback pair. Shaper: the
* inverting input of the op amp against the x network. Replica: the gate of the M1 copy against
* vrep, and the gates of the diode against the follower's vgf. Holder: its input against vout,
* with blf low and then high.
vpcsa vin vfb dc 0 ac 1
ipcsa 0 vfb dc 0 ac 0
vpshaper xin x dc 0 ac 0
ipshaper 0 x dc 0 ac 0
vpvrep vrepg vrep dc 0 ac 0
ipvrep 0 vrep dc 0 ac 0
vpvgf vgfd vgf dc 0 ac 0
ipvgf 0 vgf dc 0 ac 0
vpholder vsense vout dc 0 ac 0
ipholder 0 vout dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option klu

* CHARGE AMPLIFIER
ac dec 40 100 1g
let va1 = v(vfb)
let vb1 = v(vin)
alter vpcsa ac = 0
alter ipcsa ac = 1
ac dec 40 100 1g
let ip2 = i(vpcsa)
let va1 = ac1.va1
let vb1 = ac1.vb1
wrdata csa_loop.txt va1 vb1 ip2

* SHAPER
alter ipcsa ac = 0
alter vpshaper ac = 1
ac dec 40 100 1g
let va1 = v(x)
let vb1 = v(xin)
alter vpshaper ac = 0
alter ipshaper ac = 1
ac dec 40 100 1g
let ip2 = i(vpshaper)
let va1 = ac3.va1
let vb1 = ac3.vb1
wrdata shaper_loop.txt va1 vb1 ip2

* REPLICA COPY OF THE INPUT BRANCH
alter ipshaper ac = 0
alter vpvrep ac = 1
ac dec 40 100 1g
let va1 = v(vrep)
let vb1 = v(vrepg)
alter vpvrep ac = 0
alter ipvrep ac = 1
ac dec 40 100 1g
let ip2 = i(vpvrep)
let va1 = ac5.va1
let vb1 = ac5.vb1
wrdata vrep_loop.txt va1 vb1 ip2

* GATE BIAS DIODE AND FOLLOWER
alter ipvrep ac = 0
alter vpvgf ac = 1
ac dec 40 100 1g
let va1 = v(vgf)
let vb1 = v(vgfd)
alter vpvgf ac = 0
alter ipvgf ac = 1
ac dec 40 100 1g
let ip2 = i(vpvgf)
let va1 = ac7.va1
let vb1 = ac7.vb1
wrdata vgf_loop.txt va1 vb1 ip2

* HOLDER, WORKING MODE
alter ipvgf ac = 0
alter lholder = 1e-15
alter cholder = 1e-21
alter vpholder ac = 1
ac dec 40 1 100meg
let va1 = v(vout)
let vb1 = v(vsense)
alter vpholder ac = 0
alter ipholder ac = 1
ac dec 40 1 100meg
let ip2 = i(vpholder)
let va1 = ac9.va1
let vb1 = ac9.vb1
wrdata holder_loop.txt va1 vb1 ip2

* HOLDER WITH BLF HIGH
* reset also undoes the earlier alter lines, so the charge amplifier's probe is turned off again
alterparam blf_on=1
reset
option klu
alter vpcsa ac = 0
alter lholder = 1e-15
alter cholder = 1e-21
alter vpholder ac = 1
ac dec 40 1 100meg
let va1 = v(vout)
let vb1 = v(vsense)
alter vpholder ac = 0
alter ipholder ac = 1
ac dec 40 1 100meg
let ip2 = i(vpholder)
let va1 = ac11.va1
let vb1 = ac11.vb1
wrdata holder_fast_loop.txt va1 vb1 ip2
.endc
.end
