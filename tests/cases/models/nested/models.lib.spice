* A model library of two sections whose files include further files
.lib tt
.param mc_mm_switch=0
.include "corners/tt.spice"
.endl tt

* never loaded: its file does not exist
.lib ff
.include "corners/ff.spice"
.endl ff
