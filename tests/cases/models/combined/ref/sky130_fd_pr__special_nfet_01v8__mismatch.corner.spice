.param sky130_fd_pr__special_nfet_01v8__vth0_slope=3.356e-03
