`timescale 1ps/1ps

// Sees clk500 stop from the ref_clk domain. A counter on clk500 gives a heartbeat that changes
// every 8 cycles, and when the synchronised heartbeat has not changed for LIMIT ref_clk cycles
// the watchdog trips. The top forces safe ring codes from the trip without any clk500 edge.
// A restart crosses back as a toggle and clears the trip.
module watchdog #(
    parameter int LIMIT = 16
) (
    input  logic clk500,
    input  logic ref_clk,
    input  logic rst_500,
    input  logic rst_ref,
    input  logic restart,
    output logic tripped
);

    logic [3:0] heartbeat;
    logic       restart_toggle;

    logic [2:0] heartbeat_sync;
    logic [2:0] restart_sync;
    logic [$clog2(LIMIT)-1:0] idle;

    // Heartbeat and restart, clk500 domain
    always_ff @(posedge clk500 or posedge rst_500) begin
        if (rst_500) begin
            heartbeat <= '0;
            restart_toggle <= 1'b0;
        end else begin
            heartbeat <= heartbeat + 4'd1;
            if (restart) restart_toggle <= ~restart_toggle;
        end
    end

    // Idle count, ref_clk domain
    always_ff @(posedge ref_clk or posedge rst_ref) begin
        if (rst_ref) begin
            heartbeat_sync <= '0;
            restart_sync <= '0;
            idle <= '0;
            tripped <= 1'b0;
        end else begin
            heartbeat_sync <= {heartbeat_sync[1:0], heartbeat[3]};
            restart_sync <= {restart_sync[1:0], restart_toggle};
            if (restart_sync[2] != restart_sync[1]) begin
                idle <= '0;
                tripped <= 1'b0;
            end else if (heartbeat_sync[2] != heartbeat_sync[1]) begin
                idle <= '0;
            end else if (idle == $bits(idle)'(LIMIT - 1)) begin
                tripped <= 1'b1;
            end else begin
                idle <= idle + 1'b1;
            end
        end
    end

endmodule
