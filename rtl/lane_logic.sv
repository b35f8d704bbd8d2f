`timescale 1ps/1ps

// Lane logic for co-simulation with the transistor slice through d_cosim
module lane_logic (
    input  logic [28:0] in_vec,
    output logic [42:0] out_vec
);

    logic        clk2g;
    logic        clk500;
    logic        rst;
    logic [7:0]  dout;
    logic [7:0]  eout;
    logic [9:0]  init_code;

    logic        rst_2g;
    logic        rst_500;
    logic        rst_filter;
    logic [31:0] data_word;
    logic [31:0] edge_word;
    logic        word_valid;
    logic signed [6:0] vote;
    logic [9:0]  dac_code;

    assign clk2g = in_vec[0];
    assign clk500 = in_vec[1];
    assign rst = in_vec[2];
    assign dout = in_vec[10:3];
    assign eout = in_vec[18:11];
    assign init_code = in_vec[28:19];

    reset_sync sync_2g (.clk(clk2g), .rst_in(rst), .rst_out(rst_2g));
    reset_sync sync_500 (.clk(clk500), .rst_in(rst), .rst_out(rst_500));

    // The loop filter uses its reset as a synchronous load, so it gets its own synchronizer
    reset_sync sync_filter (.clk(clk500), .rst_in(rst), .rst_out(rst_filter));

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

    // The lane starts at the trained code, so only the tracking gear is used here
    loop_filter loop_filter (
        .clk500(clk500),
        .rst(rst_filter),
        .tracking(1'b1),
        .vote(vote),
        .init_code(init_code),
        .dac_code(dac_code)
    );

    assign out_vec = {word_valid, data_word, dac_code};

endmodule
