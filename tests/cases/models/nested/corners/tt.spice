* typical corner
.include "../fets/nfet.spice"
.include "../all.spice"
