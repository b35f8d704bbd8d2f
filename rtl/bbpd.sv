`timescale 1ps/1ps

// Alexander phase detector over one word. Each of the 32 bit pairs with a transition gives a
// vote: +1 when the edge sample equals the later bit (the clock is late, so the ring must speed
// up) and -1 when it equals the earlier bit. The first pair of a word uses the last data and
// edge bits of the previous word. The vote sum is registered one clk500 cycle after the word.
module bbpd (
    input  logic              clk500,
    input  logic              rst,
    input  logic              valid,
    input  logic [31:0]       data,
    input  logic [31:0]       edges,
    output logic signed [6:0] vote
);

    logic              last_data;
    logic              last_edge;
    logic              last_valid;
    logic signed [6:0] sum;

    // Vote sum
    always_comb begin
        logic earlier;
        logic later;
        logic sample;
        sum = '0;
        for (int i = 0; i < 32; i++) begin
            earlier = (i == 0) ? last_data : data[(i + 31) % 32];
            sample = (i == 0) ? last_edge : edges[(i + 31) % 32];
            later = data[i];
            if (valid && (i != 0 || last_valid) && earlier != later)
                sum = (sample == later) ? sum + 7'sd1 : sum - 7'sd1;
        end
    end

    // Previous word's last pair and the vote register
    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) begin
            last_data <= 1'b0;
            last_edge <= 1'b0;
            last_valid <= 1'b0;
            vote <= '0;
        end else begin
            last_data <= data[31];
            last_edge <= edges[31];
            last_valid <= valid;
            vote <= sum;
        end
    end

endmodule
