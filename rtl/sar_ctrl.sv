`timescale 1ns/1ps
// ----------------------------------------------------------------------------
// sar_ctrl.sv: sixteen-cycle monotonic SAR conversion controller
// ----------------------------------------------------------------------------
module sar_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       outp,
    output logic       sample,
    output logic       comp_clk,
    output logic [8:0] dp,
    output logic [8:0] dn,
    output logic [9:0] data,
    output logic       done
);

    // ------------------------------------------------------------ reset sync
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------ sequencer
    // cycle holds the number of the cycle that the next rising edge starts,
    // so every register resets to 0 and the first edge after release starts
    // cycle 0.
    logic [3:0] cycle;
    logic       enable;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) cycle <= 4'd0;
        else          cycle <= cycle + 4'd1;

    // tracking and comparator enable
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            sample <= 1'b0;
            enable <= 1'b0;
        end else begin
            case (cycle)
                4'd0:    sample <= 1'b1;
                4'd5:    begin sample <= 1'b0; enable <= 1'b1; end
                4'd15:   enable <= 1'b0;
                default: ;
            endcase
        end

    // enable only changes while clk is high, so the gated clock cannot glitch
    assign comp_clk = ~clk & enable;

    // ------------------------------------------------------------ bottom plates
    // The edge that starts cycle k (6 to 14) takes decision k-5 and moves
    // group 14-k of the higher side to ground.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            dp <= '0;
            dn <= '0;
        end else if (cycle == 4'd0) begin
            dp <= '0;
            dn <= '0;
        end else begin
            for (int i = 0; i < 9; i++)
                if (cycle == 4'(14 - i)) begin
                    dp[i] <= dp[i] |  outp;
                    dn[i] <= dn[i] | ~outp;
                end
        end

    // ------------------------------------------------------------ result
    // dp holds decisions 1 to 9 in data order, decision 10 is outp itself
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            data <= '0;
            done <= 1'b0;
        end else begin
            done <= cycle == 4'd15;
            if (cycle == 4'd15)
                data <= {dp, outp};
        end

endmodule
