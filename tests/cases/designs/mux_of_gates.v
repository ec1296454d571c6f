module mux_of_gates (
    input  a, b, c, d, e, s,
    output y, z, w
);
    wire products = (a & b) | (c & d);
    wire sum = a | b | e;

    assign y = s ? products : sum;
    assign z = ~products;
    assign w = ~(d & ~s);
endmodule
