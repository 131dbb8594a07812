// lark_pl_div2: function model written by lark_prescaler.verilog from
// lark_prescaler/cells/lark_pl_div2.py.  Generated file.
`timescale 1ns/1ps
module lark_pl_div2 (CK, Q);
    input  CK;
    output Q;
    reg q;
    initial q = 1'b0;
    always @(posedge CK) q <= ~q;
    assign Q = q;
endmodule
