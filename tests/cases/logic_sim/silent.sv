module silent;
    initial $finish;
endmodule
