// Sample design for mapping

module sample_map (
    input a,
    input b,
    input c,
    input d,
    input e,
    input s,
    input t,
    output y,
    output z,
    output m,
    output sum,
    output carry
);

    // AND and NOR, joined
    assign y = (a & b) | ~(c | d);

    // mux of XOR and inverse
    assign z = s ? (a ^ e) : ~c;

    // 4:1 mux of a to d, selected by s and t
    assign m = t ? (s ? d : c) : (s ? b : a);

    // one-bit full adder of a, b and carry in e
    assign {carry, sum} = a + b + e;

endmodule
