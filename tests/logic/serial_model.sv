module serial_model (
    input  logic       sclk,
    input  logic       sdata,
    input  logic       sen,
    input  logic       rst_n,
    output logic [6:0] code_i,
    output logic [6:0] code_q,
    output logic       sdo_due,
    output logic       sdo_expected
);

    localparam int LENGTH = 9;

    logic taken [0:LENGTH - 1];
    int   received;
    logic aborted;
    logic [6:0] word;

    initial begin
        received = 0;
        aborted = 1'b1;
    end

    function automatic logic [6:0] field();
        logic [6:0] code;
        for (int i = 0; i < 7; i++)
            code[6 - i] = taken[2 + i];
        return code;
    endfunction

    // reset aborts the frame in progress until sen falls again
    always @(negedge rst_n) begin
        code_i = 7'd64;
        code_q = 7'd64;
        aborted = 1'b1;
        received = 0;
    end

    always @(negedge sen)
        if (rst_n === 1'b1) begin
            received = 0;
            aborted = 1'b0;
        end

    always @(posedge sclk)
        if (rst_n === 1'b1 && sen === 1'b0 && !aborted) begin
            if (received < LENGTH)
                taken[received] = sdata;
            received = received + 1;
        end

    always @(posedge sen)
        if (rst_n === 1'b1 && !aborted && received == LENGTH && taken[0] === 1'b0) begin
            if (taken[1] === 1'b1)
                code_q = field();
            else
                code_i = field();
        end

    // read data: the bit that the host samples on the next sclk rising edge
    always @* begin
        sdo_due = rst_n === 1'b1 && sen === 1'b0 && !aborted && received >= 2 && received < LENGTH
                  && taken[0] === 1'b1;
        word = taken[1] === 1'b1 ? code_q : code_i;
        sdo_expected = sdo_due ? word[LENGTH - 1 - received] : 1'b0;
    end

endmodule
