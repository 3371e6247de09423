// Even parity of eight inputs
module parity8 (
    input  [7:0] data,
    output       parity
);
    assign parity = ^data;
endmodule
