* NORSA core alone: loop gain of the charge amplifier, 2 pF detector at 1 nA, the shaper's input as load
* The core is the only cell of signoff/norsa_core.toml, so signoff supplies its extraction. The
* leaves that bias it and load it are the project's schematics, included here as they stand.
.include benches/detector.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/norsa_bias.spice
.include spice/norsa_core_bias.spice
.include spice/norsa_replica.spice
.include spice/norsa_shaper.spice
.include spice/norsa_buffer.spice

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vpd pdin 0 0
vrst rstin 0 0
xpd pdin pd vddd driver
xrst rstin rst vddd driver

* CHANNEL, wired as in benches/stability.sp
xdet vin detector il=1n q1=0 q2=0
xbias vdda 0 pd rst pd_a pdb_a boost_a boost_b vbn vbp norsa_bias
xcorebias vdda 0 csa rst pd_a pdb_a boost_a boost_b vbn vbp rsw gsink gload vcn vcp norsa_core_bias
xcore vdda 0 vin vfb csa x vgf rsw gsink gload vcn vcp norsa_core
xreplica vdda 0 vrep vgf x rst pd_a pdb_a vbn vbp gsink gload vcn vcp norsa_replica
xshaper vdda 0 x x vrep o sh pd_a pdb_a vbn vbp norsa_shaper
xbuffer vdda 0 sh vout pd_a pdb_a vbn vbp norsa_buffer
cload vout 0 2p

* LOOP PROBE, as in benches/stability.sp: a 0 V source from the gate of M1 to the feedback pair
* and a current into the feedback pair; benches/loopgain.py --only csa combines the two runs.
vpcsa vin vfb dc 0 ac 1
ipcsa 0 vfb dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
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
.endc
.end
