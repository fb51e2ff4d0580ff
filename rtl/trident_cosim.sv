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
    logic              clk;

    assign clk = din[31];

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
