// Modulo differentiator

`timescale 1ns / 1ps

module differentiator (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [4:0]        code,
    output logic signed [5:0] y,
    output logic              ovr
);

    logic [4:0]        code_last;
    logic [4:0]        step;
    logic signed [5:0] y_next;

    // Take the step modulo 32 as a 5-bit two's complement number
    assign step = code - code_last;

    // Read -16 as +16 after a positive output: an in-band input moves under 1.5 LSB a sample
    always_comb begin
        y_next = {step[4], step};
        if (step == 5'b10000 && y > 0)
            y_next = 6'sd16;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code_last <= '0;
            y         <= '0;
            ovr       <= 1'b0;
        end else begin
            code_last <= code;
            y         <= y_next;
            ovr       <= (y_next == 6'sd16) || (y_next == -6'sd16);
        end
    end

endmodule
