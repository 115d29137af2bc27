// Bench that ends without its count

module ctrl_silent_tb;

    initial begin
        $display("ctrl tb: nothing checked");
        $finish;
    end

endmodule
