// Function model of the reference divider: the kit's sg13g2_dfrbp_1 with Q_N
// fed to D, after its reset.  A toggle flip-flop: Q = 0 after reset, and Q
// toggles on every rising CLK.  Run by the divider bench under Icarus.
`timescale 1ns/1ps
module dfrbp_div2 (CLK, Q);
    input  CLK;
    output Q;
    reg q;
    initial q = 1'b0;
    always @(posedge CLK) q <= ~q;
    assign Q = q;
endmodule
