// Acquisition and lock detector

`timescale 1ns / 1ps

module acquire #(
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_CYCLES = 4,
    parameter int TIMEOUT_CYCLES = 4096
) (
    input  logic clk,
    input  logic reset_n,
    input  logic go,
    input  logic lock_err,
    output logic preset,
    output logic locked,
    output logic lost,
    output logic timeout
);

    logic [$clog2(LOCK_CYCLES + 1) - 1:0] good_count;
    logic [$clog2(LOSS_CYCLES + 1) - 1:0] bad_count;
    logic [$clog2(TIMEOUT_CYCLES + 1) - 1:0] cycle_count;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            preset <= 1'b1;
            locked <= 1'b0;
            lost <= 1'b0;
            timeout <= 1'b0;
            good_count <= '0;
            bad_count <= '0;
            cycle_count <= '0;
        end else if (!go) begin
            preset <= 1'b1;
            locked <= 1'b0;
            lost <= 1'b0;
            timeout <= 1'b0;
            good_count <= '0;
            bad_count <= '0;
            cycle_count <= '0;
        end else begin
            preset <= 1'b0;

            // count clean cycles while acquiring
            if (!locked && !lost) begin
                if (lock_err) begin
                    good_count <= '0;
                end else if (good_count == LOCK_CYCLES - 1) begin
                    locked <= 1'b1;
                    good_count <= '0;
                end else begin
                    good_count <= good_count + 1'b1;
                end

                if (cycle_count == TIMEOUT_CYCLES - 1) begin
                    timeout <= 1'b1;
                end else begin
                    cycle_count <= cycle_count + 1'b1;
                end
            end

            // count wide cycles once locked
            if (locked) begin
                if (!lock_err) begin
                    bad_count <= '0;
                end else if (bad_count == LOSS_CYCLES - 1) begin
                    locked <= 1'b0;
                    lost <= 1'b1;
                    bad_count <= '0;
                end else begin
                    bad_count <= bad_count + 1'b1;
                end
            end
        end
    end

endmodule
