`timescale 1ps/1ps

// PRBS7 words (x^7 + x^6 + 1), bit 0 the earliest, the same sequence as the benches' source
// with its seed of 7'h7F
module prbs_generator (
    input  logic        clk500,
    input  logic        rst,
    input  logic        enable,
    output logic [31:0] word
);

    logic [6:0]  state;
    logic [38:0] bits;

    // Bit i + 7 of bits is word bit i, and bits 0 to 6 are the last seven bits sent
    always_comb begin
        for (int i = 0; i < 7; i++) bits[i] = state[6 - i];
        for (int i = 7; i < 39; i++) bits[i] = bits[i - 7] ^ bits[i - 6];
    end

    assign word = bits[38:7];

    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) state <= 7'h7F;
        else if (enable) begin
            for (int i = 0; i < 7; i++) state[6 - i] <= bits[32 + i];
        end
    end

endmodule
