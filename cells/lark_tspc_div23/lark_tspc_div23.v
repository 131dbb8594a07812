// lark_tspc_div23: function model written by lark_prescaler.verilog from
// lark_prescaler/cells/lark_tspc_div23.py.  Generated file.
// Delays (ns): lib/lark_tt.lib, through lark_prescaler.specify.
`timescale 1ns/1ps
module lark_tspc_div23 (CK, MC, Q);
    input  CK;
    input  MC;
    output Q;
    reg q1, q2;
    initial begin q1 = 1'b0; q2 = 1'b0; end
    always @(posedge CK) begin q1 <= q2; q2 <= ~(q2 | (MC & q1)); end
    assign Q = q2;
    specify
        (posedge CK => (Q : CK)) = (0.1187, 0.1488);
        $width(posedge CK, 0.3511);
        $width(negedge CK, 0.2633);
        $setuphold(posedge CK, MC, 0.4780, 0.0215);
    endspecify
endmodule
