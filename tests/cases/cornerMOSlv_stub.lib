* ----------------------------------------------------------------------------
* cornerMOSlv_stub.lib     kit corner library with empty sections
* ----------------------------------------------------------------------------
.LIB mos_tt
.ENDL mos_tt

.LIB mos_ss
.ENDL mos_ss
