// Test controller reset test

`timescale 1ns / 1ps

module test_ctrl_reset_tb;

    localparam real PERIOD = 20.0;

    wire tst_rst_n;
    logic reset_drive = 1'bz;
    logic tst_clk = 1'bx;
    logic tst_data = 1'bx;
    logic tst_load = 1'bx;
    logic det_en;
    logic chan0, chan1, chan2, chan3, chan4, chan5, chan6, chan7;

    test_ctrl dut (.*);

    // Stand in for the pad's pull-down
    // The tester leaves tst_rst_n open at power-up, so the pin is only pulled.
    assign tst_rst_n = reset_drive;
    pulldown (tst_rst_n);

    // Count outputs that are unknown or out of their reset state
    // An output that is known but wrong counts as well, since a part that
    // powers up on another channel is as unusable as one on an unknown one.
    int unknown_outputs = 0;
    int checks = 0;

    task automatic check_reset(string moment);
        logic [8:0] seen = {chan7, chan6, chan5, chan4, chan3, chan2, chan1, chan0, det_en};
        logic [8:0] expected = 9'b0_0000_0010;
        string names[9] = '{"det_en", "chan0", "chan1", "chan2", "chan3", "chan4", "chan5", "chan6", "chan7"};

        checks++;
        for (int i = 0; i < 9; i++)
            if ($isunknown(seen[i]) || seen[i] !== expected[i]) begin
                unknown_outputs++;
                $display("at %0.1f ns, %s: %s is %b, reset state %b", $realtime, moment, names[i], seen[i], expected[i]);
            end
    endtask

    // Check the reset state through a held reset
    task automatic check_for(string moment, real span);
        repeat (int'(span / 5.0)) begin
            #5;
            check_reset(moment);
        end
    endtask

    // Run the clock at 50 MHz after an unknown start
    logic clock_running = 1'b0;

    always @(posedge clock_running)
        forever begin
            tst_clk = 1'b0;
            #(PERIOD / 2);
            tst_clk = 1'b1;
            #(PERIOD / 2);
        end

    // Drive a word, MSB first, and load it
    // Data and load move 10 ns before each rising edge.
    task automatic write(logic [7:0] word);
        for (int i = 7; i >= 0; i--) begin
            @(negedge tst_clk);
            tst_data = word[i];
            tst_load = 1'b0;
        end
        @(negedge tst_clk);
        tst_load = 1'b1;
        @(negedge tst_clk);
        tst_load = 1'b0;
    endtask

    // Confirm a word took effect
    // The reset checks prove nothing unless the outputs have left their reset
    // state first, so a word that does not load ends the run.
    task automatic expect_state(int channel, logic det, string moment);
        logic [8:0] seen;
        logic [8:0] state;

        #5;
        seen = {chan7, chan6, chan5, chan4, chan3, chan2, chan1, chan0, det_en};
        state = (9'b1 << (channel + 1)) | 9'(det);
        if (seen !== state)
            $fatal(1, "ctrl reset: %s left the outputs at %b, not %b", moment, seen, state);
    endtask

    int unsigned seed = 32'h0a11_c7a1;

    // Abandon a run that hangs
    initial begin
        #100us;
        $fatal(1, "ctrl reset: no end after 100 us of simulated time");
    end

    initial begin
        $display("ctrl reset: power-up with tst_rst_n open, clock, data and load unknown");
        #1;
        check_reset("power-up");
        check_for("power-up, inputs unknown", 40.0);

        $display("ctrl reset: clock running, data and load random, tst_rst_n open");
        clock_running = 1'b1;
        fork
            repeat (20) begin
                @(negedge tst_clk);
                {tst_data, tst_load} = 2'($urandom(seed));
            end
            check_for("power-up, clock running", 400.0);
        join

        $display("ctrl reset: tester drives tst_rst_n high and loads channel 6 with DET");
        @(negedge tst_clk);
        reset_drive = 1'b1;
        write(8'b1000_1110);
        expect_state(6, 1'b1, "the word 1000_1110");

        $display("ctrl reset: reset in the middle of a word, clock running, data and load unknown");
        for (int i = 7; i >= 5; i--) begin
            @(negedge tst_clk);
            tst_data = 1'b1;
            tst_load = 1'b0;
        end
        #3;
        reset_drive = 1'b0;
        tst_data = 1'bx;
        tst_load = 1'bx;
        #1;
        check_reset("reset fell mid-word");
        check_for("reset held mid-word", 200.0);

        $display("ctrl reset: release, load channel 3, and reset on a load edge");
        @(negedge tst_clk);
        reset_drive = 1'b1;
        tst_load = 1'b0;
        write(8'b1000_1011);
        @(negedge tst_clk);
        tst_load = 1'b1;
        expect_state(3, 1'b1, "the word 1000_1011");
        @(posedge tst_clk);
        reset_drive = 1'b0;
        #1;
        check_reset("reset fell on a load edge");
        check_for("reset held, load high", 100.0);

        $display("ctrl reset: release, load channel 5, and reset for 2 ns between edges");
        @(negedge tst_clk);
        reset_drive = 1'b1;
        tst_load = 1'b0;
        write(8'b1000_0101);
        expect_state(5, 1'b0, "the word 1000_0101");
        @(posedge tst_clk);
        #4;
        reset_drive = 1'b0;
        #2;
        reset_drive = 1'b1;
        check_reset("after a 2 ns reset");
        check_for("after a 2 ns reset, load low", 60.0);

        $display("ctrl reset: %0d checks of 9 outputs", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
