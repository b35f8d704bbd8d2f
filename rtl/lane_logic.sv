`timescale 1ps/1ps

// Lane logic for co-simulation with the transistor slice through d_cosim. The lane starts at
// the trained codes, so only the tracking gear runs, from init_fine.
module lane_logic (
    input  logic [23:0] in_vec,
    output logic [63:0] out_vec
);

    logic        clk2g;
    logic        clk500;
    logic        rst;
    logic [7:0]  dout;
    logic [7:0]  eout;
    logic [4:0]  init_fine;

    logic        rst_2g;
    logic        rst_500;
    logic        loading;
    logic [31:0] data_word;
    logic [31:0] edge_word;
    logic        word_valid;
    logic signed [6:0] vote;
    logic [4:0]  fine_code;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [16:0] integrator;
    /* verilator lint_on UNUSEDSIGNAL */
    logic [30:0] fine;

    assign clk2g = in_vec[0];
    assign clk500 = in_vec[1];
    assign rst = in_vec[2];
    assign dout = in_vec[10:3];
    assign eout = in_vec[18:11];
    assign init_fine = in_vec[23:19];

    reset_sync sync_2g (.clk(clk2g), .rst_in(rst), .rst_out(rst_2g));
    reset_sync sync_500 (.clk(clk500), .rst_in(rst), .rst_out(rst_500));

    // The filter loads init_fine on the first clk500 edge after its reset, and the output
    // shows init_fine until then
    always_ff @(posedge clk500 or posedge rst_500) begin
        if (rst_500) loading <= 1'b1;
        else loading <= 1'b0;
    end

    deserializer deserializer (
        .clk2g(clk2g),
        .clk500(clk500),
        .rst_2g(rst_2g),
        .rst_500(rst_500),
        .dout(dout),
        .eout(eout),
        .data_word(data_word),
        .edge_word(edge_word),
        .word_valid(word_valid)
    );

    bbpd bbpd (
        .clk500(clk500),
        .rst(rst_500),
        .valid(word_valid),
        .data(data_word),
        .edges(edge_word),
        .vote(vote)
    );

    loop_filter #(.CODE_BITS(5), .PROPORTIONAL(1)) fine_filter (
        .clk500(clk500),
        .rst(rst_500),
        .load(loading),
        .enable(1'b1),
        .init_code(init_fine),
        .vote(vote),
        .integral_shift(4'd8),
        .recentre_up(1'b0),
        .recentre_down(1'b0),
        .code(fine_code),
        .integrator(integrator)
    );

    thermometer #(.CODE_BITS(5), .UNITS(31)) fine_decoder (
        .code(loading ? init_fine : fine_code),
        .units(fine)
    );

    assign out_vec = {word_valid, data_word, fine};

endmodule
