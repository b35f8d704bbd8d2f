`timescale 1ps/1ps

// Thermometer decode, unit u on when the code is above u
module thermometer #(
    parameter int CODE_BITS = 5,
    parameter int UNITS = 31
) (
    input  logic [CODE_BITS-1:0] code,
    output logic [UNITS-1:0]     units
);

    always_comb begin
        for (int u = 0; u < UNITS; u++) units[u] = 32'(code) > u;
    end

endmodule
