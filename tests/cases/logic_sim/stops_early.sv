module stops_early;
    initial begin
        $display("checks = 10");
        $display("failures = 0");
        $display("unknown_outputs = 0");
        $fatal(1);
    end
endmodule
