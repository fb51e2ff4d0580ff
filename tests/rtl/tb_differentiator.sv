// Differentiator test against an ideal modulo integrator

`timescale 1ns / 1ps

module tb_differentiator;

    localparam real VR  = 1.2;
    localparam real LSB = VR / 32.0;
    localparam real PI  = 3.14159265358979;

    logic [31:0] din;
    logic [6:0]  dout;
    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [30:0] therm = '0;

    real vo = 0.0;
    real x_last = 0.0;
    integer failures = 0;
    integer checks = 0;
    integer overflows = 0;
    integer negative_full = 0;

    assign din = {clk, therm};

    trident_cosim dut (.rst_n(rst_n), .din(din), .dout(dout));

    function automatic [30:0] flash(input real v);
        for (int k = 1; k <= 31; k++)
            flash[k - 1] = (v > -VR / 2.0 + k * LSB);
    endfunction

    // Apply one cycle: flash reads vo, the logic clocks, then vo integrates x and wraps
    task automatic cycle(input real x, input bit judge);
        real y_real;
        therm = flash(vo);
        #100 clk = 1'b1;
        #1;
        y_real = $signed(dout[5:0]);
        if (judge) begin
            checks = checks + 1;
            if (dout[6]) overflows = overflows + 1;
            if (x_last > 0.0 && $signed(dout[5:0]) == -16) negative_full = negative_full + 1;
            if (y_real - x_last / LSB > 1.0 || x_last / LSB - y_real > 1.0) begin
                failures = failures + 1;
                if (failures <= 5)
                    $display("miss: x = %0.4f V, y = %0d", x_last, $signed(dout[5:0]));
            end
        end
        #149 clk = 1'b0;
        #250;
        vo = vo + x;
        if (vo > VR / 2.0) vo = vo - VR;
        else if (vo < -VR / 2.0) vo = vo + VR;
        x_last = x;
    endtask

    task automatic run_case(input string name, input real amplitude, input real offset, input integer cycles);
        integer misses_before;
        misses_before = failures;
        vo = 0.0;
        x_last = 0.0;
        rst_n = 1'b0;
        #10 rst_n = 1'b1;
        for (int n = 0; n < cycles; n++)
            cycle(offset + amplitude * $sin(2.0 * PI * 7.0 * n / 1024.0), n >= 2);
        $display("case %s: %0d misses", name, failures - misses_before);
    endtask

    initial begin
        // Hold the largest in-band DC, 2 mV above full scale
        run_case("dc_plus_0v5645", 0.0, 0.5645, 256);

        // Hold the negative full scale
        run_case("dc_minus_0v5625", 0.0, -0.5625, 256);

        // Swing a full-scale sine with 2 mV of offset
        run_case("sine_0dbfs_2mv", 0.5625, 0.002, 1024);

        $display("checks = %0d", checks);
        $display("overflows = %0d", overflows);
        $display("negative_full_on_positive_input = %0d", negative_full);
        $display("failures = %0d", failures + negative_full);
        $finish;
    end

endmodule
