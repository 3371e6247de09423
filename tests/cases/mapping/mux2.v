// Four-bit two-to-one multiplexer
module mux2 (
    input  [3:0] a,
    input  [3:0] b,
    input        select,
    output [3:0] y
);
    assign y = select ? b : a;
endmodule
