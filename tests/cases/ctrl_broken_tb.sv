// Bench that does not compile

module ctrl_broken_tb;

    initial begin
        $display("failures = 0")
    end

endmodule
