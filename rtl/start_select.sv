// Selective starting point

`timescale 1ns / 1ps

module start_select #(
    parameter int TARGET_COUNT = 1024,
    parameter int TAP_SETTLE_CYCLES = 256
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              run,
    input  logic              count_done,
    input  logic       [11:0] count,
    output logic              count_start,
    output logic       [2:0]  tap,
    output logic              done,
    output logic signed [7:0] count0,
    output logic signed [7:0] count7,
    output logic signed [7:0] chord
);

    localparam int SETTLE_BITS = $clog2(TAP_SETTLE_CYCLES + 1);

    localparam logic [2:0] PHASE_IDLE = 3'd0;
    localparam logic [2:0] PHASE_SETTLE = 3'd1;
    localparam logic [2:0] PHASE_COUNT = 3'd2;
    localparam logic [2:0] PHASE_SEARCH = 3'd3;
    localparam logic [2:0] PHASE_HOLD = 3'd4;
    localparam logic [2:0] PHASE_FINISHED = 3'd5;

    logic [2:0] phase;
    logic [SETTLE_BITS - 1:0] settle_count;
    logic signed [10:0] error0;
    logic signed [10:0] error7;
    logic [3:0] candidate_index;
    logic [2:0] candidate;
    logic [2:0] best_tap;
    logic [15:0] best_miss;

    logic signed [10:0] error_now;
    logic signed [11:0] slope;
    logic signed [15:0] line;
    logic [15:0] miss;

    // count error, limited to the arithmetic's range
    always_comb begin
        if (count >= 12'(TARGET_COUNT + 1023)) begin
            error_now = 11'sd1023;
        end else begin
            error_now = 11'($signed({1'b0, count}) - 13'(TARGET_COUNT));
        end
    end

    // candidates from the middle outwards, so that a tie keeps the tap nearer mid window
    always_comb begin
        case (candidate_index[2:0])
            3'd0: candidate = 3'd3;
            3'd1: candidate = 3'd4;
            3'd2: candidate = 3'd2;
            3'd3: candidate = 3'd5;
            3'd4: candidate = 3'd1;
            3'd5: candidate = 3'd6;
            3'd6: candidate = 3'd0;
            default: candidate = 3'd7;
        endcase
    end

    // interpolated error at the candidate, in sevenths of a count
    always_comb begin
        slope = 12'(error7) - 12'(error0);
        line = 16'(7 * 16'(error0)) + 16'($signed({1'b0, candidate}) * 16'(slope));
        miss = line[15] ? 16'(-line) : 16'(line);
    end

    function automatic logic signed [7:0] limit8(input logic signed [11:0] value);
        if (value > 12'sd127) begin
            return 8'sd127;
        end else if (value < -12'sd128) begin
            return -8'sd128;
        end
        return 8'(value);
    endfunction

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= PHASE_IDLE;
            settle_count <= '0;
            error0 <= '0;
            error7 <= '0;
            candidate_index <= '0;
            best_tap <= pll_logic_pkg::MID_TAP;
            best_miss <= '1;
            count_start <= 1'b0;
            tap <= pll_logic_pkg::MID_TAP;
            done <= 1'b0;
            count0 <= '0;
            count7 <= '0;
            chord <= '0;
        end else begin
            count_start <= 1'b0;
            done <= 1'b0;

            if (!run) begin
                phase <= PHASE_IDLE;
            end else begin
                case (phase)
                    // tap 0 first
                    PHASE_IDLE: begin
                        tap <= 3'd0;
                        settle_count <= SETTLE_BITS'(TAP_SETTLE_CYCLES);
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

                    // tap 7 after tap 0, then the search
                    PHASE_COUNT: begin
                        if (count_done && tap == 3'd0) begin
                            error0 <= error_now;
                            tap <= 3'd7;
                            settle_count <= SETTLE_BITS'(TAP_SETTLE_CYCLES);
                            phase <= PHASE_SETTLE;
                        end else if (count_done) begin
                            error7 <= error_now;
                            candidate_index <= '0;
                            best_miss <= '1;
                            phase <= PHASE_SEARCH;
                        end
                    end

                    PHASE_SEARCH: begin
                        if (candidate_index == 4'd8) begin
                            tap <= best_tap;
                            count0 <= limit8(12'(error0));
                            count7 <= limit8(12'(error7));
                            chord <= limit8(12'(error7) - 12'(error0));
                            settle_count <= SETTLE_BITS'(TAP_SETTLE_CYCLES);
                            phase <= PHASE_HOLD;
                        end else begin
                            if (miss < best_miss) begin
                                best_miss <= miss;
                                best_tap <= candidate;
                            end
                            candidate_index <= candidate_index + 1'b1;
                        end
                    end

                    // hold the chosen tap before release
                    PHASE_HOLD: begin
                        if (settle_count == '0) begin
                            done <= 1'b1;
                            phase <= PHASE_FINISHED;
                        end else begin
                            settle_count <= settle_count - 1'b1;
                        end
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
