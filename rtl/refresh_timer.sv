`timescale 1ns/1ps

module refresh_timer (
    input  wire clk,
    input  wire rst_n,
    input  wire run,
    output reg  recharge,
    output reg  share
);

    // counts 10 and 11 recharge the spare boosts, 14 and 15 share them, every 16 cycles;
    // run is the level that arm takes at this edge, so both outputs fall with arm
    logic [3:0] count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count    <= 4'd0;
            recharge <= 1'b0;
            share    <= 1'b0;
        end else if (!run) begin
            count    <= 4'd0;
            recharge <= 1'b0;
            share    <= 1'b0;
        end else begin
            count    <= count + 4'd1;
            recharge <= count == 4'd10 || count == 4'd11;
            share    <= count == 4'd14 || count == 4'd15;
        end
    end

endmodule
