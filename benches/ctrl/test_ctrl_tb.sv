// Test controller bench

`timescale 1ns / 1ps

module test_ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam real HOLD = 1.0;
    localparam real CHECK = 5.0;
    localparam int GARBAGE_EDGES = 4000;

    localparam logic [7:0] TEST = 8'h80;
    localparam logic [7:0] STEP = 8'h40;
    localparam logic [7:0] GAIN = 8'h30;
    localparam logic [7:0] DET = 8'h08;

    logic tst_rst_n = 1'b0;
    logic tst_clk = 1'b0;
    logic tst_data = 1'b0;
    logic tst_load = 1'b0;
    logic det_en;
    logic chan0, chan1, chan2, chan3, chan4, chan5, chan6, chan7;

    test_ctrl dut (.*);

    // Run the clock at 50 MHz
    always #(PERIOD / 2) tst_clk = ~tst_clk;

    // Reference model
    // The model keeps the last eight bits sampled with tst_load low, and a load
    // edge applies them without shifting. Reset clears them, so a load before
    // eight bits have followed a reset parks on channel 0 instead of taking
    // unknown bits.
    logic [7:0] model_shift = '0;
    int model_channel = 0;
    logic model_det = 1'b0;

    function automatic void model_reset();
        model_shift = '0;
        model_channel = 0;
        model_det = 1'b0;
    endfunction

    function automatic void model_apply(logic [7:0] word);
        logic test = word[7];
        logic step = word[6];
        logic det = word[3];
        int select = word[2:0];

        model_det = test && det;
        if (!test)
            model_channel = 0;
        else if (step)
            model_channel = model_channel % 7 + 1;
        else
            model_channel = select;
    endfunction

    function automatic void model_edge(logic data, logic load);
        if (load)
            model_apply(model_shift);
        else
            model_shift = {model_shift[6:0], data};
    endfunction

    // Compare every output with the model
    string phase = "power-up";
    int failures = 0;
    int checks = 0;

    task automatic compare(string moment);
        logic [7:0] seen = {chan7, chan6, chan5, chan4, chan3, chan2, chan1, chan0};
        logic [7:0] expected = 8'b1 << model_channel;

        checks++;
        if (det_en !== model_det) begin
            failures++;
            $display("mismatch at %0.1f ns, %s, %s: det_en is %b, expected %b",
                     $realtime, phase, moment, det_en, model_det);
        end
        for (int i = 0; i < 8; i++)
            if (seen[i] !== expected[i]) begin
                failures++;
                $display("mismatch at %0.1f ns, %s, %s: chan%0d is %b, expected %b",
                         $realtime, phase, moment, i, seen[i], expected[i]);
            end
    endtask

    // Sample each rising edge as the flip-flops do, then check
    always @(posedge tst_clk) begin
        string moment;

        moment = tst_load ? "after a load edge" : "after a shift edge";
        if (tst_rst_n === 1'b1)
            model_edge(tst_data, tst_load);
        else
            model_reset();
        #CHECK compare(moment);
    end

    // Check that reset acts without a clock edge
    always @(negedge tst_rst_n) begin
        model_reset();
        #1 compare("after reset fell");
    end

    // Drivers
    // Data and load move at the falling edge, 10 ns before the rising edge,
    // and turn to their opposite levels 1 ns after it, so a bit that is
    // sampled late or a load that is seen outside its edge shows as a mismatch.
    logic reset_level = 1'b0;
    int unsigned seed = 32'h5eed_c7a1;

    task automatic cycle(logic data, logic load);
        @(negedge tst_clk);
        tst_rst_n = reset_level;
        tst_data = data;
        tst_load = load;
        @(posedge tst_clk);
        #HOLD;
        tst_data = ~data;
        tst_load = ~load;
    endtask

    task automatic shift_bits(logic [7:0] bits, int count);
        for (int i = count - 1; i >= 0; i--)
            cycle(bits[i], 1'b0);
    endtask

    task automatic load_edges(int count);
        repeat (count) cycle(1'($urandom(seed)), 1'b1);
    endtask

    task automatic write(logic [7:0] word);
        shift_bits(word, 8);
        load_edges(1);
    endtask

    // Assert reset between edges, 3 ns after a rising edge
    task automatic reset_now();
        #2;
        reset_level = 1'b0;
        tst_rst_n = 1'b0;
    endtask

    function automatic void begin_phase(string name);
        phase = name;
        $display("ctrl tb: %s", name);
    endfunction

    // Abandon a run that hangs
    initial begin
        #2ms;
        $fatal(1, "ctrl tb: no end after 2 ms of simulated time");
    end

    initial begin
        begin_phase("reset from power-up");
        repeat (3) cycle(1'b1, 1'b1);
        reset_level = 1'b1;

        begin_phase("load of an empty register after reset");
        load_edges(2);

        begin_phase("every SEL value, DET clear and set");
        for (int det = 0; det < 2; det++)
            for (int select = 0; select < 8; select++)
                write(TEST | (det ? DET : 8'h00) | 8'(select));

        begin_phase("DET and SEL without TEST");
        for (int select = 0; select < 8; select++) begin
            write(TEST | DET | 8'(7 - select));
            write(DET | 8'(select));
        end

        begin_phase("TEST clear parks on channel 0");
        for (int from = 1; from < 8; from++) begin
            write(TEST | 8'(from));
            write(STEP | GAIN | DET | 8'(from));
        end

        begin_phase("STEP from each channel, SEL ignored");
        for (int from = 0; from < 8; from++) begin
            write(TEST | 8'(from));
            write(TEST | STEP | 8'(from ^ 3'h5));
            write(TEST | 8'(from));
            write(TEST | STEP | DET | 8'(from));
        end

        begin_phase("STEP after TEST clear");
        write(TEST | 8'd6);
        write(STEP | 8'd6);
        write(TEST | STEP);

        begin_phase("STEP around the ring");
        write(TEST | 8'd1);
        repeat (9) write(TEST | STEP);

        begin_phase("reserved bits set");
        for (int gain = 1; gain < 4; gain++) begin
            write(TEST | 8'(gain << 4) | 8'(gain + 2));
            write(TEST | DET | 8'(gain << 4) | 8'(gain));
            write(TEST | STEP | 8'(gain << 4));
            write(8'(gain << 4) | 8'(gain));
        end

        begin_phase("load before a full word");
        for (int count = 0; count < 8; count++) begin
            write(TEST | DET | 8'd5);
            shift_bits(8'b1001_0110, count);
            load_edges(1);
        end

        begin_phase("held load repeats the word");
        write(TEST | DET | 8'd4);
        load_edges(3);
        shift_bits(TEST | STEP, 8);
        load_edges(10);
        shift_bits(TEST | STEP | DET, 8);
        load_edges(1);
        cycle(1'b1, 1'b0);
        load_edges(2);

        begin_phase("reset in the middle of a word");
        write(TEST | DET | 8'd6);
        shift_bits((TEST | DET | 8'd3) >> 4, 4);
        reset_now();
        repeat (2) cycle(1'b1, 1'b1);
        reset_level = 1'b1;
        shift_bits(TEST | DET | 8'd3, 4);
        load_edges(1);
        write(TEST | DET | 8'd3);
        shift_bits((TEST | STEP) >> 3, 5);
        reset_now();
        cycle(1'b0, 1'b0);
        reset_level = 1'b1;
        write(TEST | STEP);

        begin_phase("garbage from a fixed seed");
        for (int edge_count = 0; edge_count < GARBAGE_EDGES; edge_count++) begin
            int unsigned draw;

            draw = $urandom(seed);
            cycle(draw[0], draw[3:1] == 3'b000);
            if (draw[15:8] == 8'h00) begin
                reset_now();
                cycle(draw[16], draw[17]);
                reset_level = 1'b1;
            end
        end

        @(negedge tst_clk);
        @(negedge tst_clk);
        $display("ctrl tb: %0d checks of 9 outputs", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
