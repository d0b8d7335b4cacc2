# Designs

`sample_map.v` is a small behavioural design with seven inputs and five outputs, built from AND, OR, NOT, XOR, a 2:1 mux, a 4:1 mux and a one-bit full adder. The paths stage of both sample profiles maps it with Yosys onto every direct library that the run writes, and prints the cells that ABC picked for each library.
