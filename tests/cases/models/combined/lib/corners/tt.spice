* tt corner
.include "../../ref/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
.include "../../ref/sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice"
.include "all.spice"
.include "tt/nonfet.spice"
