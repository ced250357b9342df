// Oscillator band search

`timescale 1ns / 1ps

module band_search #(
    parameter int TARGET_COUNT = 1024,
    parameter int FAIL_COUNTS = 7,
    parameter int ENTRY_SETTLE_CYCLES = 256,
    parameter int BAND_SETTLE_CYCLES = 64
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              run,
    input  logic              count_done,
    input  logic       [11:0] count,
    output logic              count_start,
    output logic       [3:0]  band,
    output logic              done,
    output logic              fail,
    output logic signed [7:0] band_error
);

    localparam int SETTLE_BITS = $clog2(ENTRY_SETTLE_CYCLES + BAND_SETTLE_CYCLES + 1);

    localparam logic [2:0] PHASE_IDLE = 3'd0;
    localparam logic [2:0] PHASE_SETTLE = 3'd1;
    localparam logic [2:0] PHASE_COUNT = 3'd2;
    localparam logic [2:0] PHASE_JUDGE = 3'd3;
    localparam logic [2:0] PHASE_FINISHED = 3'd4;

    logic [2:0] phase;
    logic [SETTLE_BITS - 1:0] settle_count;
    logic [2:0] decision;
    logic [3:0] code;
    logic [3:0] trial;
    logic [11:0] count_code;
    logic [11:0] count_neighbour;

    logic keep;
    logic [3:0] next_code;
    logic [3:0] next_trial;

    logic signed [12:0] error_code;
    logic signed [12:0] error_neighbour;
    logic [12:0] miss_code;
    logic [12:0] miss_neighbour;
    logic neighbour_nearer;
    logic [3:0] final_band;
    logic signed [12:0] final_error;

    // next trial of the search
    // The bit is kept while the band runs at or above the target, since a larger code is slower.
    // After the fourth decision the fifth count goes to whichever of the pair is still uncounted.
    always_comb begin
        keep = count >= 12'(TARGET_COUNT);
        next_code = keep ? trial : code;
        if (decision == 3'd3) begin
            next_trial = keep ? ((next_code == 4'd15) ? next_code : next_code + 4'd1) : next_code;
        end else begin
            next_trial = next_code | (4'b0100 >> decision);
        end
    end

    // nearer of the two bands
    // The neighbour is one band slower and exists below band 15 only.
    always_comb begin
        error_code = $signed({1'b0, count_code}) - 13'(TARGET_COUNT);
        error_neighbour = $signed({1'b0, count_neighbour}) - 13'(TARGET_COUNT);
        miss_code = error_code[12] ? 13'(-error_code) : 13'(error_code);
        miss_neighbour = error_neighbour[12] ? 13'(-error_neighbour) : 13'(error_neighbour);
        neighbour_nearer = (code != 4'd15) && (miss_neighbour < miss_code);
        final_band = neighbour_nearer ? code + 4'd1 : code;
        final_error = neighbour_nearer ? error_neighbour : error_code;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= PHASE_IDLE;
            settle_count <= '0;
            decision <= '0;
            code <= '0;
            trial <= pll_logic_pkg::BAND_PRESET;
            count_code <= '0;
            count_neighbour <= '0;
            count_start <= 1'b0;
            band <= pll_logic_pkg::BAND_PRESET;
            done <= 1'b0;
            fail <= 1'b0;
            band_error <= '0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;

            if (!run) begin
                phase <= PHASE_IDLE;
            end else begin
                case (phase)
                    // first trial once the preset has settled
                    PHASE_IDLE: begin
                        code <= '0;
                        trial <= 4'b1000;
                        band <= 4'b1000;
                        decision <= '0;
                        fail <= 1'b0;
                        settle_count <= SETTLE_BITS'(ENTRY_SETTLE_CYCLES);
                        phase <= PHASE_SETTLE;
                    end

                    PHASE_SETTLE: begin
                        if (settle_count == '0) begin
                            count_start <= 1'b1;
                            phase <= PHASE_COUNT;
                        end else begin
                            settle_count <= settle_count - 1'b1;
                        end
                    end

                    PHASE_COUNT: begin
                        if (count_done && decision != 3'd4) begin
                            if (keep) begin
                                count_code <= count;
                            end else begin
                                count_neighbour <= count;
                            end
                            code <= next_code;
                            trial <= next_trial;
                            band <= next_trial;
                            decision <= decision + 1'b1;
                            settle_count <= SETTLE_BITS'(BAND_SETTLE_CYCLES);
                            phase <= PHASE_SETTLE;
                        end else if (count_done) begin
                            if (trial == code) begin
                                count_code <= count;
                            end else begin
                                count_neighbour <= count;
                            end
                            phase <= PHASE_JUDGE;
                        end
                    end

                    // keep the nearer band and judge its own count
                    PHASE_JUDGE: begin
                        band <= final_band;
                        fail <= (final_error > 13'(FAIL_COUNTS)) || (final_error < -13'(FAIL_COUNTS));
                        band_error <= (final_error > 13'sd127) ? 8'sd127
                                    : (final_error < -13'sd128) ? -8'sd128 : 8'(final_error);
                        done <= 1'b1;
                        phase <= PHASE_FINISHED;
                    end

                    // hold the result until run falls
                    PHASE_FINISHED: begin
                    end

                    default: phase <= PHASE_IDLE;
                endcase
            end
        end
    end

endmodule
