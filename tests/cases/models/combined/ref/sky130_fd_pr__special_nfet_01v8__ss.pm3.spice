* special nfet at ss
.subckt  sky130_fd_pr__special_nfet_01v8 d g s b
+
.param  l = 1 w = 1 mult = 1
.ends sky130_fd_pr__special_nfet_01v8
