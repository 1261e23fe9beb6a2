// ----------------------------------------------------------------------------
// imsep_cwsp_2.v           CWSP element, drive 2, functional model
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module imsep_cwsp_2 (A, AD, Y);

    input  A;
    input  AD;
    output Y;

    wire   differ;

    // Y follows !A while A and AD agree, and floats otherwise
    xor    (differ, A, AD);
    notif0 (Y, A, differ);

endmodule
`endcelldefine
