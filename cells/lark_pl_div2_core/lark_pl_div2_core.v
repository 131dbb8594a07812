// lark_pl_div2_core: function model written by lark_prescaler.verilog from
// lark_prescaler/cells/lark_pl_div2_core.py.  Generated file.
// Delays (ns): lib/lark_cores_tt.lib, through lark_prescaler.specify.
`timescale 1ns/1ps
module lark_pl_div2_core (P, PN, Q);
    input  P;
    input  PN;
    output Q;
    reg q;
    initial q = 1'b0;
    always @(posedge P) q <= ~q;
    assign Q = q;
    specify
        (posedge P => (Q : P)) = (0.1859, 0.1522);
        $width(posedge P, 0.1037);
    endspecify
endmodule
