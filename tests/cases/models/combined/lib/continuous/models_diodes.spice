* one diode
.subckt sky130_fd_pr__diode_pw2nd_05v5 a k
.ends sky130_fd_pr__diode_pw2nd_05v5
