`timescale 1ns / 1ps

// Self-checking testbench of test_ctrl against a transaction-level reference model.
module test_ctrl_tb;

    localparam logic [15:0] KEY = 16'hA5C6;
    localparam time QUARTER = 25ns;

    // Declaration initializers give no edge at time zero, which is how
    // d_cosim hands the inputs to Icarus at power-up.
    logic sclk = 1'b0;
    logic sdi = 1'b0;
    logic rst_n = 1'b0;
    logic test_en;

    int failures = 0;
    int unknown_outputs = 0;
    int checks = 0;

    test_ctrl dut (.sclk(sclk), .sdi(sdi), .rst_n(rst_n), .test_en(test_en));

    // reference model
    typedef enum {LISTENING, TESTING, LOCKED} mode_t;
    mode_t model_mode = LISTENING;
    bit model_bits[$];

    function automatic void model_reset();
        model_mode = LISTENING;
        model_bits.delete();
    endfunction

    function automatic void model_clock(bit value);
        if (model_mode != LISTENING)
            return;
        model_bits.push_back(value);
        if (model_bits.size() > 16)
            model_mode = LOCKED;
    endfunction

    function automatic bit model_is_key();
        if (model_bits.size() != 16)
            return 0;
        foreach (model_bits[i])
            if (model_bits[i] != KEY[15 - i])
                return 0;
        return 1;
    endfunction

    function automatic void model_stop();
        if (model_mode != LISTENING)
            return;
        model_mode = model_is_key() ? TESTING : LOCKED;
    endfunction

    function automatic logic model_test_en();
        return rst_n === 1'b1 && model_mode == TESTING;
    endfunction

    // checks
    task automatic check(string where);
        checks++;
        if ($isunknown(test_en)) begin
            unknown_outputs++;
            failures++;
            $display("# %0t %s: test_en is %b", $time, where, test_en);
        end else if (test_en !== model_test_en()) begin
            failures++;
            $display("# %0t %s: test_en = %b, expected %b", $time, where, test_en, model_test_en());
        end
    endtask

    // An unknown output between checks counts as well.
    always @(test_en)
        if ($time > 0 && $isunknown(test_en)) begin
            unknown_outputs++;
            $display("# %0t test_en went to %b", $time, test_en);
        end

    // pad drivers
    task automatic assert_reset(string where);
        rst_n = 1'b0;
        model_reset();
        #1ps check({where, ", reset asserted"});
    endtask

    task automatic release_reset();
        #QUARTER;
        rst_n = 1'b1;
        #QUARTER check("reset released");
    endtask

    task automatic reset_cycle();
        assert_reset("reset cycle");
        release_reset();
    endtask

    task automatic send_bit(bit value);
        sdi = value;
        #QUARTER sclk = 1'b1;
        model_clock(value);
        #QUARTER check("bit clocked");
    endtask

    task automatic finish_clock();
        #QUARTER sclk = 1'b0;
        #QUARTER check("clock low");
    endtask

    // The stop rises in the high phase of the last clock. A frame whose last
    // bit is 1 drops sdi there first, so that it can rise again.
    task automatic send_stop();
        if (sclk !== 1'b1) begin
            failures++;
            $display("# %0t a stop was sent with sclk low", $time);
        end
        if (sdi) begin
            sdi = 1'b0;
            #2ns;
        end
        sdi = 1'b1;
        model_stop();
        #1ns check("stop");
        #QUARTER sclk = 1'b0;
        #QUARTER sdi = 1'b0;
        #QUARTER check("after stop");
    endtask

    // The frame to send is built in one queue, because Icarus passes no
    // queue by reference.
    bit frame[$];

    task automatic send_frame(bit with_stop = 1);
        foreach (frame[i]) begin
            send_bit(frame[i]);
            if (i != frame.size() - 1 || !with_stop)
                finish_clock();
        end
        if (with_stop)
            send_stop();
    endtask

    function automatic void add_key();
        for (int i = 15; i >= 0; i--)
            frame.push_back(KEY[i]);
    endfunction

    function automatic void add_zeros(int count);
        repeat (count) frame.push_back(1'b0);
    endfunction

    task automatic send_key();
        frame.delete();
        add_key();
        send_frame();
    endtask

    task automatic expect_mode(mode_t mode, string where);
        if (model_mode != mode) begin
            failures++;
            $display("# %0t %s: model is in %s, the case expects %s", $time, where, model_mode.name(), mode.name());
        end
    endtask

    // frame cases
    int lengths[7] = '{15, 16, 17, 31, 32, 33, 48};

    task automatic lengths_with_key_as_prefix();
        foreach (lengths[n]) begin
            frame.delete();
            add_key();
            while (frame.size() > lengths[n])
                void'(frame.pop_back());
            if (lengths[n] > 16)
                add_zeros(lengths[n] - 16);
            reset_cycle();
            send_frame();
            expect_mode(lengths[n] == 16 ? TESTING : LOCKED, $sformatf("prefix frame of %0d bits", lengths[n]));
        end
    endtask

    task automatic lengths_with_key_as_suffix();
        foreach (lengths[n]) begin
            frame.delete();
            if (lengths[n] > 16)
                add_zeros(lengths[n] - 16);
            add_key();
            while (frame.size() > lengths[n])
                void'(frame.pop_front());
            reset_cycle();
            send_frame();
            expect_mode(lengths[n] == 16 ? TESTING : LOCKED, $sformatf("suffix frame of %0d bits", lengths[n]));
        end
    endtask

    // Keys 16 or 32 bits apart fill what a wrapping 4-bit or 5-bit count
    // would take for a frame of 16.
    task automatic repeated_keys();
        for (int copies = 2; copies <= 3; copies++) begin
            frame.delete();
            repeat (copies) add_key();
            reset_cycle();
            send_frame();
            expect_mode(LOCKED, $sformatf("%0d keys in one frame", copies));
        end
        frame.delete();
        add_key();
        add_zeros(16);
        add_key();
        reset_cycle();
        send_frame();
        expect_mode(LOCKED, "key, 16 zeros and key in one frame");
    endtask

    task automatic flipped_bits_then_key();
        for (int position = 0; position < 16; position++) begin
            frame.delete();
            add_key();
            frame[position] = !frame[position];
            reset_cycle();
            send_frame();
            expect_mode(LOCKED, $sformatf("key with bit %0d flipped", 15 - position));
            send_key();
            expect_mode(LOCKED, "key after a lockout");
            reset_cycle();
            send_key();
            expect_mode(TESTING, "key after reset");
        end
    endtask

    // The rest of a frame cut by a reset must lock out, and a new key must enter.
    task automatic reset_at_each_bit();
        for (int position = 0; position <= 16; position++) begin
            reset_cycle();
            for (int i = 0; i < position; i++) begin
                send_bit(KEY[15 - i]);
                finish_clock();
            end
            assert_reset($sformatf("reset after %0d bits", position));
            release_reset();
            if (position > 0 && position < 16) begin
                frame.delete();
                add_key();
                repeat (position) void'(frame.pop_front());
                send_frame();
                expect_mode(LOCKED, $sformatf("rest of a key cut at bit %0d", position));
                reset_cycle();
            end
            send_key();
            expect_mode(TESTING, $sformatf("key after a reset at bit %0d", position));
        end
    endtask

    task automatic reset_in_last_high_phase();
        reset_cycle();
        for (int i = 15; i >= 0; i--) begin
            send_bit(KEY[i]);
            if (i != 0)
                finish_clock();
        end
        assert_reset("reset in the last high phase");
        #QUARTER sclk = 1'b0;
        release_reset();
        send_key();
        expect_mode(TESTING, "key after a reset in the last high phase");
    endtask

    // sclk rises while reset is asserted, so the stop closes an empty frame.
    task automatic stop_without_bits();
        assert_reset("empty frame");
        #QUARTER sclk = 1'b1;
        release_reset();
        send_stop();
        expect_mode(LOCKED, "stop after 0 bits");
        send_key();
        expect_mode(LOCKED, "key after an empty frame");
    endtask

    task automatic long_frame_without_stop();
        frame.delete();
        add_zeros(33);
        reset_cycle();
        send_frame(0);
        send_key();
        expect_mode(LOCKED, "key after 33 bits with no stop");
    endtask

    task automatic repeated_entry();
        repeat (3) begin
            reset_cycle();
            send_key();
            expect_mode(TESTING, "repeated entry");
            frame.delete();
            add_zeros(5);
            send_frame();
            send_key();
            expect_mode(TESTING, "activity in test mode");
            assert_reset("exit from test mode");
            release_reset();
        end
    endtask

    int seed = 7;

    function automatic int pick(int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // random frames of 1 to 50 bits, a quarter of them the key, most with a stop
    task automatic random_frames();
        repeat (300) begin
            frame.delete();
            if (pick(4) == 0)
                add_key();
            else
                repeat (1 + pick(50)) frame.push_back(pick(2));
            if (pick(3) == 0)
                reset_cycle();
            send_frame(pick(6) != 0);
        end
    endtask

    // sequence
    initial begin
        // power-up: rst_n low from time zero, sclk idle
        #1ns check("power-up, no edge yet");
        #QUARTER check("power-up");
        release_reset();
        send_key();
        expect_mode(TESTING, "key after power-up");
        assert_reset("exit after power-up");
        release_reset();

        lengths_with_key_as_prefix();
        lengths_with_key_as_suffix();
        repeated_keys();
        flipped_bits_then_key();
        reset_at_each_bit();
        reset_in_last_high_phase();
        stop_without_bits();
        long_frame_without_stop();
        repeated_entry();
        random_frames();

        if (checks < 1000) begin
            failures++;
            $display("# only %0d checks ran", checks);
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
