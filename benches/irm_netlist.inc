* the down-converter on its schematic leaves, and the kit's typical models
* signoff puts its own netlists and models in place of these.

.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include irm_cells.inc
