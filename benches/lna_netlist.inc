* the LNA macro on its extracted core, and the kit's typical models, for every bench
* signoff puts its own extraction and models in place of these. A run by hand
* takes build/extracted/lna_core.spice, which make extracted writes.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/extracted/lna_core.spice
.include ../spice/lna.spice
