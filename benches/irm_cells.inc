* the down-converter on its schematic leaves, without models
* signoff puts its own netlists in place of the leaves.

.include ../build/xschem/irm_rf_in.spice
.include ../build/xschem/irm_mixer.spice
.include ../build/xschem/irm_lo_in.spice
.include ../build/xschem/irm_lo_poly.spice
.include ../build/xschem/irm_lo_buf.spice
.include ../build/xschem/irm_if_poly.spice
.include ../build/xschem/irm_if_buf.spice
.include ../build/xschem/irm_bias.spice
.include ../spice/irm_core.spice
.include ../spice/irm.spice
