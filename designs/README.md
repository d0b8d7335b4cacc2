# Designs

`sample_map.v` is a small behavioural design with six inputs and two outputs, built from AND, OR, NOT, XOR and a 2:1 mux. The paths stage maps it with Yosys onto every direct library that a run writes.
