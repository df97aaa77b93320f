`timescale 1ns / 1ps

// Test-mode key decoder. After reset is released, sdi is sampled on each rising
// edge of sclk and compared, MSB first, with the 16-bit key, and a frame ends
// with a stop (sdi rising while sclk is high). test_en rises at a stop that
// closes exactly 16 bits equal to the key. Any other frame locks the decoder
// out until the next reset.
module test_ctrl (
    input  logic sclk,
    input  logic sdi,
    input  logic rst_n,
    output logic test_en
);

    localparam logic [15:0] KEY = 16'hA5C6;
    localparam logic [4:0] TOO_LONG = 5'd17;

    logic [4:0]  count;
    logic        mismatch;
    logic        stopped;
    logic        entered;
    logic        clear_n;

    // Reset goes through always_comb, which the language runs once at time
    // zero after every other process has started. A reset held low from
    // power-up, with no edge on the pad, then still clears the flops in
    // simulation (d_cosim starts Icarus with every input already at 0).
    always_comb clear_n = rst_n;

    // bit compare, count saturates past 16
    always_ff @(posedge sclk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            mismatch <= 1'b0;
        end else if (!stopped && count != TOO_LONG) begin
            if (!count[4] && sdi != KEY[4'd15 - count[3:0]])
                mismatch <= 1'b1;
            count <= count + 5'd1;
        end
    end

    // Stop detector: sdi is used as a clock and samples sclk. This is safe
    // because sdi otherwise changes only while sclk is low, so sclk is steady
    // at every sdi edge, and count and mismatch settled at the sclk rising
    // edge that came before the stop.
    always_ff @(posedge sdi or negedge clear_n) begin
        if (!clear_n) begin
            stopped <= 1'b0;
            entered <= 1'b0;
        end else if (sclk && !stopped) begin
            stopped <= 1'b1;
            entered <= count == 5'd16 && !mismatch;
        end
    end

    assign test_en = entered;

endmodule
