// Registered inverter, which map.ys leaves with an unmapped flop
module flop (
    input  clk,
    input  d,
    output reg q
);
    always @(posedge clk)
        q <= ~d;
endmodule
