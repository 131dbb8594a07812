// lark_pgen: function model written by lark_prescaler.verilog from
// lark_prescaler/cells/lark_pgen.py.  Generated file.
// Delays (ns): lib/lark_tt.lib, through lark_prescaler.specify.
`timescale 1ns/1ps
module lark_pgen (CK, P, PN);
    input  CK;
    output P;
    output PN;
    parameter real PULSE_NS = 0.05;
    reg p;
    initial p = 1'b0;
    always @(posedge CK) begin p = 1'b1; #(PULSE_NS) p = 1'b0; end
    assign P = p;
    assign PN = ~p;
    specify
        (posedge CK => (P : CK)) = (0.0689, 0.2216);
    endspecify
endmodule
