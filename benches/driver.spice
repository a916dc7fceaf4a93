.subckt driver in out vddd
rsource in nsource 50
xbuffer nsource 0 0 vddd vddd out sky130_fd_sc_hd__buf_2
.ends driver
