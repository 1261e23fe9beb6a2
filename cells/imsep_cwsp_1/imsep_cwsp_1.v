// ----------------------------------------------------------------------------
// imsep_cwsp_1.v           CWSP element, drive 1, functional model
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module imsep_cwsp_1 (A, AD, Y);

    input  A;
    input  AD;
    output Y;

    wire   differ;

    // Y follows !A while A and AD agree, and floats otherwise
    xor    (differ, A, AD);
    notif0 (Y, A, differ);

endmodule
`endcelldefine
