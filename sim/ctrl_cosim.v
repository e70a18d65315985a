// Controller wrapper for d_cosim
`timescale 1ps/1fs

// d_cosim maps ports in declaration order and vectors MSB first, so the SPICE
// instance lists p15 down to p0.
module ctrl_cosim (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        en,
    input  wire        start,
    input  wire        mode_req,
    input  wire        test_en,
    input  wire        scan_en,
    input  wire        scan_in,
    input  wire        q,
    input  wire        c0,
    input  wire        c1,
    input  wire        c2,
    input  wire        c3,
    input  wire        c4,
    input  wire        c5,
    input  wire        c6,
    input  wire        c7,
    input  wire        c8,
    input  wire        c9,
    input  wire        c10,
    input  wire        c11,
    input  wire        cs0,
    input  wire        cs1,
    input  wire        ch0,
    input  wire        ch1,
    output wire        mode,
    output wire        window,
    output wire [15:0] p,
    output wire        done,
    output wire        err,
    output wire        tout,
    output wire        scan_out
);

    // Delay reset by 1 ps so that a reset held low from time zero still gives the
    // q-domain counters a falling edge, which Icarus would otherwise miss.
    wire rst_n_late;
    assign #1 rst_n_late = rst_n;

    frecon_ctrl ctrl (
        .clk(clk), .rst_n(rst_n_late), .en(en), .start(start), .mode_req(mode_req),
        .test_en(test_en), .scan_en(scan_en), .scan_in(scan_in), .q(q),
        .cap_taps({c11, c10, c9, c8, c7, c6, c5, c4, c3, c2, c1, c0}),
        .cap_s({cs1, cs0}), .cap_h({ch1, ch0}),
        .mode(mode), .window(window), .periods_x12(p), .done(done), .err(err),
        .tout(tout), .scan_out(scan_out)
    );

endmodule
