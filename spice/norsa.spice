.subckt norsa vdda vssa vin vout pd rst_core rst blf
xbias vdda vssa pd rst pd_a pdb_a boost_a boost_b vbn vbp norsa_bias
xcorebias vdda vssa vin csa rst_core rst pd_a pdb_a boost_a boost_b vbn vbp rsw gsink gload vcn vcp norsa_core_bias
xcore vdda vssa vin vin csa x vgf rsw gsink gload vcn vcp norsa_core
xreplica vdda vssa vrep vgf rst pd_a pdb_a vbn vbp gsink gload vcn vcp vrep vgf norsa_replica
xshaper vdda vssa x x vrep o sh pd_a pdb_a vbn vbp norsa_shaper
xbuffer vdda vssa sh vout pd_a pdb_a vbn vbp norsa_buffer
xvbl vdda vssa vbl pd_a norsa_vbl
xholder vdda vssa vout vbl x blf rst rsw pd_a pdb_a vbn vbp norsa_blh
.ends norsa
