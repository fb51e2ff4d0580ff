// Logic seen by the transistor runs

`timescale 1ns / 1ps

// Keep vectors within 32 bits, because the Icarus shim misorders the bits of a wider port
module trident_cosim (
    input  logic        rst_n,
    input  logic [31:0] din,
    output logic [6:0]  dout
);

    logic [4:0]        ones;
    logic signed [5:0] y;
    logic              ovr;
    logic              clk = 1'b0;
    realtime           last_edge = -1.0e9;

    // Pass one rising clock edge per 100 ns
    // In the whole-macro runs each CLKD edge reached the logic twice within 30 ps, so every output fell back
    // to zero; the real clock has 500 ns between edges.
    always @(din[31]) begin
        if (din[31] && $realtime - last_edge > 100.0) begin
            clk = 1'b1;
            last_edge = $realtime;
        end else if (!din[31]) begin
            clk = 1'b0;
        end
    end

    therm_count count (
        .therm (din[30:0]),
        .ones  (ones)
    );

    differentiator diff (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (ones),
        .y     (y),
        .ovr   (ovr)
    );

    assign dout = {ovr, y};

endmodule
