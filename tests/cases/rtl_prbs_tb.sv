`timescale 1ps/1ps

// Feeds the PRBS7 generator's words to the checker, clean, dead or with one bit flipped,
// and prints every word with the checker's result
module rtl_prbs_tb;

    logic        clk500 = 1'b0;
    logic        rst = 1'b0;
    logic [31:0] word;
    logic [31:0] data;
    logic        checked;
    logic        clean;
    logic [15:0] error_count;
    int          words;
    int          mode;
    int          index = 0;

    prbs_generator source (.clk500(clk500), .rst(rst), .enable(1'b1), .word(word));

    prbs_checker sink (
        .clk500(clk500),
        .rst(rst),
        .valid(!rst),
        .data(data),
        .count_enable(1'b1),
        .clear(1'b0),
        .checked(checked),
        .clean(clean),
        .error_count(error_count)
    );

    // Mode 0 clean, 1 all zeros, 2 bit 3 of the sixth word flipped
    always_comb begin
        data = word;
        if (mode == 1) data = '0;
        else if (mode == 2 && index == 5) data = word ^ 32'h8;
    end

    always #1000 clk500 = ~clk500;

    initial begin
        if (!$value$plusargs("words=%d", words) || !$value$plusargs("mode=%d", mode))
            $fatal(1, "usage: +words=N +mode=0|1|2");
        #1 rst = 1'b1;
        #1500 rst = 1'b0;
        repeat (words) begin
            #100 $display("word %08h", word);
            @(posedge clk500);
            index++;
            #100 $display("check %0d %0d %0d", checked, clean, error_count);
        end
        $finish;
    end

endmodule
