`timescale 1ns/1ps

// the sequencer's boost-refresh timing alone, for the benches that drive the mixer
// without the sequencer; din[0] = clk, din[1] = arm, dout[0] = recharge, dout[1] = share
module refresh_cosim (
    input  wire [0:1] din,
    output wire [0:1] dout
);

    // arm is sampled as the level it has after each clk edge, as the sequencer's arm_next is
    refresh_timer timer (
        .clk      (din[0]),
        .rst_n    (1'b1),
        .run      (din[1]),
        .recharge (dout[0]),
        .share    (dout[1])
    );

endmodule
