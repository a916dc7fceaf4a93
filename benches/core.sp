* NORSA core alone: benches/stability.sp around the extracted core, 2 pF detector at 1 nA
* The core is the only cell of signoff/norsa_core.toml, so signoff supplies its extraction. The
* leaves that bias and load it (the shaper's input is its load) are the project's schematics,
* included here as they stand; the bench's post step reads the charge amplifier's probe alone.
.include spice/norsa_bias.spice
.include spice/norsa_core_bias.spice
.include spice/norsa_replica.spice
.include spice/norsa_shaper.spice
.include spice/norsa_buffer.spice
.include spice/norsa_vbl.spice
.include spice/norsa_blh.spice
.include benches/stability.sp
