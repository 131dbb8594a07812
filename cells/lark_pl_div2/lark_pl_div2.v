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
        (posedge CK => (Q : CK)) = (0.3622, 0.3335);
        $width(posedge CK, 0.2866);
        $width(negedge CK, 0.2892);
    endspecify
endmodule
