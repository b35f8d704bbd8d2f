`timescale 1ps/1ps

// Alexander phase detector over one word. Each of the 32 bit pairs with a transition gives a
// vote: +1 when the edge sample equals the later bit (the clock is late, so the ring must speed
// up) and -1 when it equals the earlier bit. The first pair of a word uses the last data and
// edge bits of the previous word. The vote sum is combinational from the word register.
module bbpd (
    input  logic              clk500,
    input  logic              rst,
    input  logic              valid,
    input  logic [31:0]       data,
    input  logic [31:0]       edges,
    output logic signed [6:0] vote
);

    logic last_data;
    logic last_edge;
    logic last_valid;

    // Previous word's last pair
    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) begin
            last_data <= 1'b0;
            last_edge <= 1'b0;
            last_valid <= 1'b0;
        end else begin
            last_data <= data[31];
            last_edge <= edges[31];
            last_valid <= valid;
        end
    end

    // Vote sum
    always_comb begin
        logic earlier;
        logic later;
        logic sample;
        vote = '0;
        for (int i = 0; i < 32; i++) begin
            earlier = (i == 0) ? last_data : data[(i + 31) % 32];
            sample = (i == 0) ? last_edge : edges[(i + 31) % 32];
            later = data[i];
            if (valid && (i != 0 || last_valid) && earlier != later)
                vote = (sample == later) ? vote + 7'sd1 : vote - 7'sd1;
        end
    end

endmodule
