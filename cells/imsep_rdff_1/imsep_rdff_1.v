// ----------------------------------------------------------------------------
// imsep_rdff_1.v           Recompute flip-flop, functional model
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module imsep_rdff_1 (D, CWS, EQGLB, CLK, RESET_B, Q, Q_N);

    input  D, CWS, EQGLB, CLK, RESET_B;
    output Q, Q_N;

    reg state;

    always @(posedge CLK or negedge RESET_B)
        if (!RESET_B)
            state <= 1'b0;
        else
            state <= EQGLB ? D : CWS;

    assign Q   = state;
    assign Q_N = ~state;

endmodule
`endcelldefine
