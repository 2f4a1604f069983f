* the LNA macro and the kit's typical models, for every bench

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/xschem/lna_match_in.spice
.include ../build/xschem/lna_stage1.spice
.include ../build/xschem/lna_stage2.spice
.include ../build/xschem/lna_mirror1.spice
.include ../build/xschem/lna_mirror2.spice
.include ../build/xschem/lna_match_out.spice
.include ../spice/lna_core.spice
.include ../spice/lna.spice
