// Logic seen by the transistor runs

`timescale 1ns / 1ps

// Keep vectors within 32 bits, because the Icarus shim misorders the bits of a wider port
module trident_cosim (
    input  logic        rst_n,
    input  logic [31:0] din,
    output logic [11:0] dout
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

    // The differentiator's last count goes out too, so that a run restarted from saved node
    // voltages can load the registers as they stood (scripts/long_run.py)
    assign dout = {diff.code_last, ovr, y};

    // Registers of a restarted run, given as +code_last=N +y=N +ovr=N, loaded at time 0 before the first CLKD edge
    initial begin : restart
        int value;
        if ($value$plusargs("code_last=%d", value)) diff.code_last = value[4:0];
        if ($value$plusargs("y=%d", value)) diff.y = value[5:0];
        if ($value$plusargs("ovr=%d", value)) diff.ovr = value[0];
    end

endmodule
