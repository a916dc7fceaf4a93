* NORSA supply rejection from VDDA to the output, detector returned to VSSA and to VDDA, 1 nA
.include spice/norsa.spice
.include benches/detector_return.spice
.include benches/driver.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND CONTROLS
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 {vddd}
vpd pdin 0 0
vrst rstin 0 0
vblf blfin 0 0
xpd pdin pd vddd driver
xrst rstin rst vddd driver
xblf blfin blf vddd driver

* CHANNELS
* Channel a has its detector returned to VSSA as in every other bench, channel b to VDDA.
xdeta vina 0 detector_return il=1n
xduta vdda 0 vina vouta pd rst rst blf norsa
cloada vouta 0 2p
xdetb vinb vdda detector_return il=1n
xdutb vdda 0 vinb voutb pd rst rst blf norsa
cloadb voutb 0 2p

.control
save v(vouta) v(vina) v(xduta.csa) v(xduta.x) v(xduta.o) v(xduta.sh) v(xduta.vgf) v(xduta.vrep)
+ v(voutb) v(vinb) v(xdutb.csa) v(xdutb.x) v(xdutb.o) v(xdutb.sh) v(xdutb.vgf) v(xdutb.vrep)

* REST LEVELS FROM A TRANSIENT
tran 5n 20u 0 5n
foreach node vouta vina xduta.csa xduta.x xduta.o xduta.sh xduta.vgf xduta.vrep voutb vinb xdutb.csa xdutb.x xdutb.o xdutb.sh xdutb.vgf xdutb.vrep
  meas tran level avg v($node) from=18u to=20u
  echo "rest_$node = $&level"
end

* OPERATING POINT OF THE AC RUN
* A false .op state shows here as a level that differs from its transient rest level.
op
foreach node vouta vina xduta.csa xduta.x xduta.o xduta.sh xduta.vgf xduta.vrep voutb vinb xdutb.csa xdutb.x xdutb.o xdutb.sh xdutb.vgf xdutb.vrep
  let level = v($node)
  echo "op_$node = $&level"
end

* VDDA TO VOUT
ac dec 10 10 100meg
set wr_singlescale
set wr_vecnames
wrdata supply.dat v(vouta) v(voutb)
.endc
.end
