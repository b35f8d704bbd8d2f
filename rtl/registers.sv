`timescale 1ps/1ps

// Register file on the clk500 register port, read combinationally. Status, codes, trims and
// the error count are read from the logic. Restart, the CTLE write and the error clear are
// one-cycle strobes. The CTLE fields go to the sequencer as written in manual mode, and
// otherwise as the joint boost code that the walk starts from.
module registers (
    input  logic        clk500,
    input  logic        rst,
    input  logic        reg_write,
    input  logic [4:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [1:0]  mode,
    output logic        restart,
    output logic [3:0]  ctle_value,
    output logic        reach_value,
    output logic [3:0]  tcode_value,
    output logic        long_reach,
    output logic        manual,
    output logic        ctle_write,
    output logic        errors_clear,
    output logic [9:0]  coarse_lsb_ppm,
    output logic [3:0]  acquire_shift,
    output logic [3:0]  track_shift,

    input  logic        ready,
    input  logic        failed,
    input  logic        track_limit,
    input  logic [3:0]  state,
    input  logic [7:0]  fail_code,
    input  logic [2:0]  band,
    input  logic [9:0]  coarse,
    input  logic [4:0]  fine_code,
    input  logic [39:0] trim,
    input  logic [15:0] error_count,
    input  logic [15:0] lock,
    input  logic [3:0]  ctle,
    input  logic        reach,
    input  logic [3:0]  tcode,
    input  logic        adapt_done,
    input  logic        adapt_rail,
    input  logic [4:0]  adapt_steps,
    input  logic [15:0] adapt_total
);

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] STATUS = 5'h01;
    localparam logic [4:0] CTLE = 5'h02;
    localparam logic [4:0] BAND = 5'h03;
    localparam logic [4:0] COARSE = 5'h04;
    localparam logic [4:0] FINE = 5'h05;
    localparam logic [4:0] TRIM0 = 5'h06;
    localparam logic [4:0] TRIM7 = 5'h0D;
    localparam logic [4:0] ERRORS = 5'h0E;
    localparam logic [4:0] GAINS = 5'h0F;
    localparam logic [4:0] LOCK = 5'h10;
    localparam logic [4:0] ADAPT = 5'h11;
    localparam logic [4:0] VOTES = 5'h12;

    // Reset of GAINS: 190 ppm a coarse LSB, integral shifts of 9 (acquisition) and 8 (tracking)
    localparam logic [15:0] GAINS_RESET = {3'd4, 3'd5, 10'd190};

    logic [15:0] gains;
    logic [2:0]  trim_index;
    logic [3:0]  ctle_field;
    logic        reach_field;
    logic [3:0]  tcode_field;
    logic        start_high;

    // Writes
    always_ff @(posedge clk500 or posedge rst) begin
        if (rst) begin
            mode <= 2'd0;
            restart <= 1'b0;
            ctle_field <= 4'd8;
            reach_field <= 1'b0;
            tcode_field <= 4'd0;
            long_reach <= 1'b0;
            manual <= 1'b0;
            ctle_write <= 1'b0;
            errors_clear <= 1'b0;
            gains <= GAINS_RESET;
        end else begin
            restart <= reg_write && reg_addr == CONTROL && reg_wdata[4];
            ctle_write <= reg_write && reg_addr == CTLE;
            errors_clear <= reg_write && reg_addr == ERRORS;
            if (reg_write) begin
                case (reg_addr)
                    CONTROL: mode <= reg_wdata[1:0];
                    CTLE:
                        {long_reach, tcode_field, reach_field, manual, ctle_field} <= reg_wdata[10:0];
                    GAINS: gains <= reg_wdata;
                    default: ;
                endcase
            end
        end
    end

    // Joint boost code 16 to 31 is the CTLE at 15 with the third stage at tcode. Reach and
    // tcode start a walk only with long reach allowed.
    assign start_high = long_reach && reach_field;
    assign ctle_value = (manual || !start_high) ? ctle_field : 4'd15;
    assign reach_value = manual ? reach_field : start_high;
    assign tcode_value = (manual || start_high) ? tcode_field : 4'd0;

    assign coarse_lsb_ppm = gains[9:0];
    assign acquire_shift = {1'b0, gains[12:10]} + 4'd4;
    assign track_shift = {1'b0, gains[15:13]} + 4'd4;

    // Reads
    assign trim_index = 3'(reg_addr - TRIM0);

    always_comb begin
        reg_rdata = '0;
        case (reg_addr)
            CONTROL: reg_rdata = {14'd0, mode};
            STATUS: reg_rdata = {fail_code, state, 1'b0, track_limit, failed, ready};
            CTLE: reg_rdata = {5'd0, long_reach, tcode_field, reach_field, manual, ctle_field};
            BAND: reg_rdata = {13'd0, band};
            COARSE: reg_rdata = {6'd0, coarse};
            FINE: reg_rdata = {11'd0, fine_code};
            ERRORS: reg_rdata = error_count;
            GAINS: reg_rdata = gains;
            LOCK: reg_rdata = lock;
            ADAPT: reg_rdata = {tcode, reach, adapt_steps, adapt_done, adapt_rail, ctle};
            VOTES: reg_rdata = adapt_total;
            default:
                if (reg_addr >= TRIM0 && reg_addr <= TRIM7)
                    reg_rdata = {11'd0, trim[5 * trim_index +: 5]};
        endcase
    end

endmodule
