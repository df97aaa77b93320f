`timescale 1ns / 1ps

// Power-up of test_ctrl with rst_n low and sclk idle from time zero, then one key frame.
module power_up_tb;

    localparam logic [15:0] KEY = 16'hA5C6;

    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic rst_n = 1'b0;
    logic test_en;

    test_ctrl dut (.sclk(sclk), .sdi(sdi), .rst_n(rst_n), .test_en(test_en));

    initial begin
        #1 $display("power_up test_en = %b", test_en);
        #100 rst_n = 1'b1;
        #100 $display("released test_en = %b", test_en);

        for (int i = 15; i >= 0; i--) begin
            sdi = KEY[i];
            #25 sclk = 1'b1;
            if (i != 0)
                #50 sclk = 1'b0;
            #25;
        end
        sdi = 1'b1;
        #1 $display("stop test_en = %b", test_en);
        #50 sclk = 1'b0;
        #25 sdi = 1'b0;

        #100 rst_n = 1'b0;
        #1 $display("exit test_en = %b", test_en);
        $finish;
    end

endmodule
