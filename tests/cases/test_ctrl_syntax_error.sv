`timescale 1ns / 1ps

module test_ctrl (
    input  logic sclk,
    input  logic sdi,
    input  logic rst_n,
    output logic test_en
);
    assign test_en = sclk &&& ;
endmodule
