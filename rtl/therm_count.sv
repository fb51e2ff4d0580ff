// Thermometer ones count

`timescale 1ns / 1ps

module therm_count (
    input  logic [30:0] therm,
    output logic [4:0]  ones
);

    always_comb begin
        ones = '0;
        for (int i = 0; i < 31; i++)
            ones = ones + 5'(therm[i]);
    end

endmodule
