`timescale 1ps/1ps

// Icarus reset test: with rst held and the clocks running, and again after release with
// quiet inputs, every output of gayle_logic must be free of X and Z. One line a port, and
// one line for each register address read in reset and after release.
module reset_check;

    logic        clk2g = 1'b0;
    logic        clk500 = 1'b0;
    logic        ref_clk = 1'b0;
    logic        rst = 1'b0;
    logic [7:0]  dout = '0;
    logic [7:0]  eout = '0;
    logic        reg_write = 1'b0;
    logic [4:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;

    logic [15:0] reg_rdata;
    logic        cal;
    logic [3:0]  ctle;
    logic        reach;
    logic [3:0]  tcode;
    logic [2:0]  band;
    logic [9:0]  coarse;
    logic [30:0] fine;
    logic [39:0] trim;
    logic [31:0] data_word;
    logic        word_valid;
    logic        ready;
    logic        failed;
    logic [7:0]  fail_code;
    logic [3:0]  state;
    logic [15:0] error_count;

    gayle_logic logic_under_test (.*);

    // 2 GHz, 500 MHz a quarter of it, and a 125 MHz reference
    int cycle = 0;
    always #250 clk2g = ~clk2g;
    always @(posedge clk2g) begin
        cycle <= cycle + 1;
        if (cycle % 2 == 1) clk500 <= ~clk500;
    end
    always #4000 ref_clk = ~ref_clk;

    logic [15:0] unknown = '0;

    task automatic check();
        unknown |= {$isunknown(reach), $isunknown(tcode),
                    $isunknown(reg_rdata), $isunknown(cal), $isunknown(ctle), $isunknown(band),
                    $isunknown(coarse), $isunknown(fine), $isunknown(trim), $isunknown(data_word),
                    $isunknown(word_valid), $isunknown(ready), $isunknown(failed),
                    $isunknown(fail_code), $isunknown(state), $isunknown(error_count)};
    endtask

    task automatic read_all(input string phase);
        for (int address = 0; address < 32; address++) begin
            reg_addr = 5'(address);
            #1000 check();
            $display("register %s %0d %h", phase, address, reg_rdata);
        end
        reg_addr = '0;
    endtask

    initial begin
        // rst rises after time 0, so the asynchronous resets see an edge
        #1 rst = 1'b1;
        #40000 check();
        read_all("reset");
        rst = 1'b0;
        #200000 check();
        read_all("released");

        $display("output reg_rdata %0d", unknown[13]);
        $display("output cal %0d", unknown[12]);
        $display("output ctle %0d", unknown[11]);
        $display("output reach %0d", unknown[15]);
        $display("output tcode %0d", unknown[14]);
        $display("output band %0d", unknown[10]);
        $display("output coarse %0d", unknown[9]);
        $display("output fine %0d", unknown[8]);
        $display("output trim %0d", unknown[7]);
        $display("output data_word %0d", unknown[6]);
        $display("output word_valid %0d", unknown[5]);
        $display("output ready %0d", unknown[4]);
        $display("output failed %0d", unknown[3]);
        $display("output fail_code %0d", unknown[2]);
        $display("output state %0d", unknown[1]);
        $display("output error_count %0d", unknown[0]);
        $display("reset check done");
        $finish;
    end

endmodule
