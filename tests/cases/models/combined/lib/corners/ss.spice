* ss corner
.include "../../ref/sky130_fd_pr__special_nfet_01v8__ss.pm3.spice"
.include "../../ref/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"
.include "all.spice"
.include "ss/nonfet.spice"
