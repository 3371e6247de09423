// AND gate taken from a cell that the mapping case lacks
(* blackbox *)
module sky130_fd_sc_hd__and2_1 (
    input  A,
    input  B,
    output X
);
endmodule

module outside (
    input  a,
    input  b,
    input  c,
    output y
);
    wire both;
    sky130_fd_sc_hd__and2_1 gate (.A(a), .B(b), .X(both));
    assign y = both | c;
endmodule
