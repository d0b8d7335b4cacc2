* the two plain FETs
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b
.ends sky130_fd_pr__pfet_01v8_hvt
