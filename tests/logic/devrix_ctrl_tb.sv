`timescale 1ns / 1ps

module devrix_ctrl_tb;

    localparam realtime HALF = 25.0;
    localparam realtime WATCHDOG = 2.0e6;

    logic       sclk;
    logic       sdata;
    logic       sen;
    logic       rst_n;
    wire        sdo;
    wire  [6:0] trim_i;
    wire  [6:0] trim_q;
    wire  [6:0] model_i;
    wire  [6:0] model_q;
    wire        sdo_due;
    wire        sdo_expected;

    int      failures = 0;
    int      checks = 0;
    int      unknown_outputs = 0;
    int      frames = 0;
    int      seed = 8;
    realtime phase_start = 0;
    realtime last_sen_rise = -1;
    realtime last_reset = -1;

    devrix_ctrl dut (
        .sclk(sclk), .sdata(sdata), .sen(sen), .rst_n(rst_n),
        .sdo(sdo), .trim_i(trim_i), .trim_q(trim_q)
    );

    serial_model model (
        .sclk(sclk), .sdata(sdata), .sen(sen), .rst_n(rst_n),
        .code_i(model_i), .code_q(model_q), .sdo_due(sdo_due), .sdo_expected(sdo_expected)
    );

    // checks
    task automatic fail(input string message);
        failures++;
        $display("fail at %0.1f ns: %s", $realtime, message);
    endtask

    task automatic expect_codes(input string step);
        checks += 2;
        if (trim_i !== model_i)
            fail($sformatf("%s: trim_i %b, expected %b", step, trim_i, model_i));
        if (trim_q !== model_q)
            fail($sformatf("%s: trim_q %b, expected %b", step, trim_q, model_q));
    endtask

    function automatic logic [14:0] unknown_bits();
        logic [14:0] outputs;
        logic [14:0] unknown;
        outputs = {sdo, trim_i, trim_q};
        for (int i = 0; i < 15; i++)
            unknown[i] = outputs[i] === 1'bx || outputs[i] === 1'bz;
        return unknown;
    endfunction

    // the codes move only on sen rising or on reset
    always @(posedge sen) last_sen_rise = $realtime;
    always @(negedge rst_n) last_reset = $realtime;

    always @(trim_i or trim_q)
        if ($realtime != last_sen_rise && $realtime != last_reset)
            fail($sformatf("trim changed to %b %b away from sen rising and reset", trim_i, trim_q));

    // host timing within the sclk low phase
    // sdata and rst_n move 4 ns after sclk falls, sen rises at 10 ns and falls at 15 ns, and sdo
    // is sampled just before sclk rises at 25 ns
    task automatic wait_until(input realtime offset);
        if ($realtime < phase_start + offset)
            #(phase_start + offset - $realtime);
    endtask

    task automatic clock_bit(input logic value, input bit open_frame);
        wait_until(4);
        sdata = value;
        if (open_frame) begin
            wait_until(15);
            sen = 1'b0;
        end
        wait_until(HALF);
        if (sdo_due) begin
            checks++;
            if (sdo !== sdo_expected)
                fail($sformatf("sdo %b, expected %b", sdo, sdo_expected));
        end
        sclk = 1'b1;
        #(HALF);
        sclk = 1'b0;
        phase_start = $realtime;
    endtask

    task automatic close_frame(input string step);
        wait_until(10);
        sen = 1'b1;
        #1;
        expect_codes(step);
        frames++;
    endtask

    task automatic idle(input int edges, input logic [15:0] word = 16'h0);
        for (int i = 0; i < edges; i++)
            clock_bit(word[15 - i], 0);
        #(4 * HALF);
        phase_start = $realtime;
    endtask

    // a frame of length bits, taken from the top of a 16-bit word
    task automatic frame(input logic [15:0] word, input int length, input string step);
        for (int i = 0; i < length; i++)
            clock_bit(word[15 - i], i == 0);
        if (length == 0) begin
            wait_until(15);
            sen = 1'b0;
            #(HALF);
        end
        close_frame(step);
        // with no sclk edge, the next frame's low phase starts here
        if (length == 0)
            phase_start = $realtime;
    endtask

    function automatic logic [15:0] command(input bit read, input bit channel, input logic [6:0] code);
        return {read, channel, code, 7'b0};
    endfunction

    task automatic write(input bit channel, input logic [6:0] code);
        frame(command(0, channel, code), 9, $sformatf("write %0d to channel %0d", code, channel));
    endtask

    task automatic read(input bit channel);
        frame(command(1, channel, $random(seed)), 9, $sformatf("read channel %0d", channel));
    endtask

    // reset in mid-frame, held over one sclk edge
    task automatic reset_in_frame(input logic [15:0] word, input int leading, input int trailing);
        for (int i = 0; i < leading; i++)
            clock_bit(word[15 - i], i == 0);
        wait_until(4);
        rst_n = 1'b0;
        #1;
        expect_codes("in reset");
        clock_bit(1'b1, 0);
        wait_until(4);
        rst_n = 1'b1;
        for (int i = 0; i < trailing; i++)
            clock_bit(word[15 - ((leading + i) % 16)], 0);
        close_frame("frame cut by reset");
    endtask

    initial begin
        #(WATCHDOG);
        $display("watchdog: the bench did not finish");
        $fatal(1);
    end

    initial begin
        logic [14:0] unknown;

        sclk = 1'b0;
        sdata = 1'b0;
        sen = 1'b1;
        rst_n = 1'b0;

        // reset, before any frame
        #40;
        unknown = unknown_bits();
        rst_n = 1'b1;
        #40;
        unknown |= unknown_bits();
        for (int i = 0; i < 15; i++)
            unknown_outputs += unknown[i];
        checks += 2;
        if (trim_i !== 7'd64 || trim_q !== 7'd64)
            fail($sformatf("codes after reset %b %b", trim_i, trim_q));
        if (sdo !== 1'b0)
            fail("sdo not low after reset");
        expect_codes("after reset");
        phase_start = $realtime;

        // every code on both channels, written and read back
        for (int code = 0; code < 128; code++) begin
            write(0, code);
            write(1, 127 - code);
            idle(0);
            read(0);
            read(1);
            idle(0);
        end

        // back-to-back frames, no sclk edge between them
        for (int i = 0; i < 32; i++) begin
            case ($random(seed) & 3)
                0: write(0, $random(seed));
                1: write(1, $random(seed));
                2: read(0);
                default: read(1);
            endcase
        end
        idle(0);

        // sclk running while sen is high
        write(0, 7'd21);
        idle(3, 16'hb000);
        write(1, 7'd106);
        idle(5, 16'h5800);
        read(0);
        idle(2);
        read(1);
        idle(0);

        // frames cut short or too long change nothing
        frame(command(0, 0, 7'd99), 0, "empty frame");
        idle(0);
        frame(command(0, 0, 7'd99), 1, "frame of 1 bit");
        idle(0);
        frame(command(0, 1, 7'd99), 2, "frame of 2 bits");
        idle(0);
        frame(command(0, 0, 7'd99), 8, "frame of 8 bits");
        frame(command(0, 1, 7'd99), 8, "frame of 8 bits, back to back");
        idle(1, 16'h8000);
        frame(16'h0, 0, "empty frame after an edge with sen high");
        idle(0);
        frame(command(0, 0, 7'd99) >> 1, 10, "frame of 10 bits");
        idle(0);
        frame(command(0, 1, 7'd99) >> 7, 16, "frame of 16 bits ending in a write");
        idle(0);
        frame(command(1, 0, 7'd0), 5, "read cut at 5 bits");
        idle(0);
        read(0);
        read(1);
        idle(0);

        // a full frame right after empty ones counts its own bits
        frame(command(0, 0, 7'd99), 0, "empty frame before a write to channel 0");
        write(0, 7'd99);
        read(0);
        idle(0);
        frame(command(0, 1, 7'd44), 0, "empty frame before a write to channel 1");
        write(1, 7'd44);
        read(1);
        idle(0);
        frame(command(0, 0, 7'd77), 0, "first of two empty frames");
        frame(command(0, 0, 7'd77), 0, "second of two empty frames");
        write(0, 7'd77);
        read(0);
        idle(0);

        // reset in mid-frame aborts it, however many bits follow
        write(0, 7'd5);
        write(1, 7'd122);
        idle(0);
        reset_in_frame(command(0, 0, 7'd77), 4, 5);
        idle(0);
        read(0);
        idle(0);
        write(1, 7'd33);
        idle(0);
        reset_in_frame(command(0, 1, 7'd77), 3, 9);
        idle(0);
        read(1);
        idle(0);
        write(0, 7'd127);
        write(1, 7'd0);
        idle(0);
        read(0);
        read(1);
        idle(0);

        $display("frames = %0d", frames);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
