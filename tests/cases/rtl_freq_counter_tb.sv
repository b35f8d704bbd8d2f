`timescale 1ps/1fs

// Runs freq_counter with clk2g at a given period against a 125 MHz ref_clk: a short count,
// a long count, and a short count started while another is in flight
module rtl_freq_counter_tb;

    logic        clk2g = 1'b0;
    logic        clk500 = 1'b0;
    logic        ref_clk = 1'b0;
    logic        rst = 1'b0;
    logic        start = 1'b0;
    logic        long_gate = 1'b0;
    logic [15:0] count;
    logic        count_valid;
    real         period_ps;
    int          divide = 0;

    freq_counter dut (
        .clk2g(clk2g),
        .clk500(clk500),
        .ref_clk(ref_clk),
        .rst_2g(rst),
        .rst_500(rst),
        .rst_ref(rst),
        .start(start),
        .long_gate(long_gate),
        .count(count),
        .count_valid(count_valid)
    );

    always #4000 ref_clk = ~ref_clk;

    initial begin
        if (!$value$plusargs("period=%f", period_ps)) $fatal(1, "usage: +period=PS");
        forever #(period_ps / 2.0) clk2g = ~clk2g;
    end

    always @(posedge clk2g) begin
        divide <= (divide + 1) % 4;
        if (divide == 0) #20 clk500 = 1'b1;
        if (divide == 2) #20 clk500 = 1'b0;
    end

    task automatic request(input logic long);
        @(posedge clk500);
        #1 start = 1'b1;
        long_gate = long;
        @(posedge clk500);
        #1 start = 1'b0;
    endtask

    initial begin
        #1 rst = 1'b1;
        #20000 rst = 1'b0;

        request(1'b0);
        wait (count_valid);
        $display("short %0d %0d", count, $time / 1000);

        request(1'b1);
        wait (count_valid);
        $display("long %0d %0d", count, $time / 1000);

        // A start 1 us into a long count: the long result is dropped
        request(1'b1);
        #1000000 request(1'b0);
        wait (count_valid);
        $display("queued %0d %0d", count, $time / 1000);
        $finish;
    end

endmodule
