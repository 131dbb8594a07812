// lark_ppcla: function model written by lark_prescaler.verilog from
// lark_prescaler/cells/lark_ppcla.py.  Generated file.
// Delays (ns): lib/lark_tt.lib, through lark_prescaler.specify.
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
    specify
        (posedge P => (Q : D)) = (0.1141, 0.1123);
        (D => Q) = (0.1048, 0.1056);
        $width(posedge P, 0.1977);
        $setuphold(negedge P, D, 0.3914, -0.0387);
    endspecify
endmodule
