* sheet resistances of the kit's form, with round numbers
.LIB res_typ
  .param rsh_rppd  = 200.0
.include resistors_mod.lib
.ENDL res_typ

.LIB res_wcs
  .param rsh_rppd  = 400.0
.include resistors_mod.lib
.ENDL res_wcs
