`timescale 1ps/1ps

// Alexander phase detector over one word. Each of the 32 bit pairs with a transition gives a
// vote: +1 when the edge sample equals the later bit (the clock is late, so the ring must speed
// up) and -1 when it equals the earlier bit. The first pair of a word uses the last data and
// edge bits of the previous word. The vote sum is not registered here. The loop filters
// register it into their codes, so a word moves the DAC code on the next clk500 edge.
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
    logic [31:0][1:0]  shifted;
    logic [6:0]        total;

    // Each pair's vote plus one (0, 1 or 2), summed in a tree five deep to the vote plus 32.
    // One tree with no subtraction after it keeps this path, which feeds the loop filters'
    // code registers directly, inside the fastest clk500 period.
    function automatic logic [6:0] sum(input logic [31:0][1:0] values);
        logic [15:0][2:0] pairs;
        logic [7:0][3:0]  quads;
        logic [3:0][4:0]  octets;
        logic [1:0][5:0]  halves;
        for (int i = 0; i < 16; i++) pairs[i] = {1'b0, values[2 * i]} + {1'b0, values[2 * i + 1]};
        for (int i = 0; i < 8; i++) quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
        for (int i = 0; i < 4; i++) octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
        for (int i = 0; i < 2; i++) halves[i] = {1'b0, octets[2 * i]} + {1'b0, octets[2 * i + 1]};
        return {1'b0, halves[0]} + {1'b0, halves[1]};
    endfunction

    // Votes of each pair. An invalid word gives no vote at all, which is applied after the
    // sum to keep word_valid's fan-out off the tree.
    always_comb begin
        logic earlier;
        logic later;
        logic sample;
        logic counted;
        for (int i = 0; i < 32; i++) begin
            earlier = (i == 0) ? last_data : data[(i + 31) % 32];
            sample = (i == 0) ? last_edge : edges[(i + 31) % 32];
            later = data[i];
            counted = (i != 0 || last_valid) && earlier != later;
            shifted[i] = !counted ? 2'd1 : (sample == later) ? 2'd2 : 2'd0;
        end
    end

    assign total = sum(shifted);
    assign vote = valid ? $signed(total) - 7'sd32 : '0;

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

endmodule
