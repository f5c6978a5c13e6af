module devrix_ctrl (
    input  logic       sclk,
    input  logic       sdata,
    input  logic       sen,
    input  logic       rst_n,
    output logic       sdo,
    output logic [6:0] trim_i,
    output logic [6:0] trim_q
);

    localparam logic [3:0] FRAME_BITS = 4'd9;
    localparam logic [3:0] OVERLONG = 4'd10;
    localparam logic [6:0] MID_CODE = 7'd64;

    logic [3:0] count;
    logic [8:0] frame;
    logic       start_toggle;
    logic       seen_toggle;
    logic [6:0] readback;
    logic       complete;

    // frame start
    // sen falling sets start_toggle apart from seen_toggle, and the first sclk edge after it restarts
    // the count, so that every frame counts its bits afresh whatever sen did before it. No register
    // is cleared by sen, and every path between sclk and sen stays a timed one
    always_ff @(negedge sen or negedge rst_n)
        if (!rst_n)
            start_toggle <= 1'b0;
        else
            start_toggle <= ~seen_toggle;

    // shift register and bit count
    // reset leaves the count at OVERLONG, so the rest of an aborted frame can never complete
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) begin
            frame <= '0;
            count <= OVERLONG;
            seen_toggle <= 1'b0;
        end else begin
            frame <= {frame[7:0], sdata};
            if (seen_toggle != start_toggle) begin
                seen_toggle <= start_toggle;
                count <= 4'd1;
            end else if (count != OVERLONG) begin
                count <= count + 4'd1;
            end
        end

    // an empty frame leaves the count of the last one, so the toggles must agree too
    assign complete = count == FRAME_BITS && seen_toggle == start_toggle;

    // trim codes
    // frame: read bit (1 reads), address (1 selects trim_q), code msb first
    always_ff @(posedge sen or negedge rst_n)
        if (!rst_n) begin
            trim_i <= MID_CODE;
            trim_q <= MID_CODE;
        end else if (complete && !frame[8]) begin
            if (frame[7])
                trim_q <= frame[6:0];
            else
                trim_i <= frame[6:0];
        end

    // read data
    // sdo changes on sclk falling, so the host has half a cycle of set-up before it samples on rising
    always_ff @(negedge sclk or negedge rst_n)
        if (!rst_n)
            readback <= '0;
        else if (count == 4'd2 && frame[1])
            readback <= frame[0] ? trim_q : trim_i;
        else
            readback <= {readback[5:0], 1'b0};

    assign sdo = readback[6];

endmodule
