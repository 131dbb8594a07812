// lark_ppcla: function model written by lark_prescaler.verilog from
// lark_prescaler/cells/lark_ppcla.py.  Generated file.
`timescale 1ns/1ps
module lark_ppcla (D, P, PN, Q);
    input  D;
    input  P;
    input  PN;
    output Q;
    reg q;
    initial q = 1'b0;
    always @(*) if (P) q = D;
    assign Q = q;
endmodule
