// Kreslo sequencer for d_cosim

`timescale 1ns / 1ps

module kreslo_seq_cosim (
    input  logic [3:0] din,
    output logic [3:0] dout
);

    // Keep one vector each way, since the simulator may reorder ports. The first bit named in
    // the deck is the most significant.
    kreslo_seq u_seq (
        .clk     (din[3]),
        .rst_n   (din[2]),
        .en      (din[1]),
        .pg      (din[0]),
        .bias_en (dout[3]),
        .clamp_n (dout[2]),
        .ready   (dout[1]),
        .timeout (dout[0])
    );

endmodule
