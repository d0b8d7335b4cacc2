// Sample design for mapping

module sample_map (
    input a,
    input b,
    input c,
    input d,
    input e,
    input s,
    output y,
    output z
);

    // AND and NOR, joined
    assign y = (a & b) | ~(c | d);

    // mux of XOR and inverse
    assign z = s ? (a ^ e) : ~c;

endmodule
