# Designs

`sample_map.v` is a small behavioural design with seven inputs and five outputs, built from AND, OR, NOT, XOR, a 2:1 mux, a 4:1 mux and a one-bit full adder. The paths stage of both sample profiles maps it with Yosys onto every direct library that the run writes, and prints the cells that ABC picked for each library.

## Register design

`sample_register.v` holds one register, a placed sky130_fd_sc_hd__sdfrtp_4 with its scan pins tied low, so that it acts as a D flip-flop with an asynchronous reset. Its next state is `q ^ (a & b)`, which toggles the register while a and b are both high, and two outputs are decoded from the state. The wide sample profile names it as its register design. The paths stage maps it onto every direct library that holds a flip-flop and checks that the netlist still holds the instance `state`.

| Port | Direction | Use |
|---|---|---|
| `clk` | input | clock (CLK) |
| `reset_n` | input | asynchronous reset, active low (RESET_B) |
| `a`, `b` | input | toggle the register while both are high |
| `c` | input | gates both outputs |
| `y` | output | `q & c` |
| `z` | output | `~(q \| c)` |

| Register | Cell | Connections |
|---|---|---|
| `state` | sky130_fd_sc_hd__sdfrtp_4 | D from the next-state logic, SCD and SCE tied to 0, Q is `q` |

The flip-flop is placed by name rather than inferred from an `always` block, because Yosys 0.69 maps no register onto sdfrtp_4. Its `next_state` holds the scan mux (`(D&!SCE) | (SCD&SCE)`), so `dfflibmap` leaves every `$_DFF_` type unmapped, and an inferred register with an asynchronous reset then fails with `cannot be legalized`.
