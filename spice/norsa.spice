.subckt norsa vdda vssa vin vout pd rst
xbias vdda vssa pd rst pd_a pdb_a boost_a boost_b vbn vbp norsa_bias
xcorebias vdda vssa csa rst pd_a pdb_a boost_a boost_b vbn vbp rsw gsink gload vcn vcp norsa_core_bias
xcore vdda vssa vin vin csa x vgf rsw gsink gload vcn vcp norsa_core
xreplica vdda vssa vrep vgf x rst pd_a pdb_a vbn vbp gsink gload vcn vcp vrep vgf vt vt norsa_replica
xshaper vdda vssa x x vrep o sh pd_a pdb_a vbn vbp norsa_shaper
xbuffer vdda vssa sh vout pd_a pdb_a vbn vbp norsa_buffer
.ends norsa
