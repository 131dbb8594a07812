// lark_pl_div2: function model written by lark_prescaler.verilog from
// lark_prescaler/cells/lark_pl_div2.py.  Generated file.
// Delays (ns): lib/lark_tt.lib, through lark_prescaler.specify.
`timescale 1ns/1ps
module lark_pl_div2 (CK, Q);
    input  CK;
    output Q;
    reg q;
    initial q = 1'b0;
    always @(posedge CK) q <= ~q;
    assign Q = q;
    specify
        (posedge CK => (Q : CK)) = (0.2250, 0.2307);
        $width(posedge CK, 0.4727);
        $width(negedge CK, 0.4569);
    endspecify
endmodule
