// Sample design with a register

module sample_register (
    input clk,
    input reset_n,
    input a,
    input b,
    input c,
    output y,
    output z
);

    wire d;
    wire q;

    // toggle the state while a and b are both high
    assign d = q ^ (a & b);

    // hold the state in the scan flip-flop, with scan off
    sky130_fd_sc_hd__sdfrtp_4 state (
        .CLK(clk),
        .D(d),
        .SCD(1'b0),
        .SCE(1'b0),
        .RESET_B(reset_n),
        .Q(q)
    );

    // decode the outputs from the state
    assign y = q & c;
    assign z = ~(q | c);

endmodule
