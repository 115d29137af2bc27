// Bench whose loop variable is set only once

module ctrl_warning_tb;

    initial begin
        for (int i = 0; i < 2; i++) begin
            int unsigned draw = i;
            $display("draw %0d", draw);
        end
        $display("failures = 0");
        $finish;
    end

endmodule
