// Monitor converter

`timescale 1ns / 1ps

module monitor_converter #(
    parameter int SETTLE_CYCLES = 100,
    parameter int LADDER_CYCLES = 24,
    parameter int WAKE_CYCLES = 400
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic             enable,
    input  logic             compp,
    input  logic             compn,

    input  logic             read_start,
    output logic             read_done,

    input  logic             decide_start,
    input  logic [2:0]       decide_reading,
    input  logic [9:0]       decide_threshold,
    output logic             decide_done,
    output logic             decide_above,
    output logic             decide_below,

    output logic [7:0][9:0]  readings,
    output logic             busy,

    output logic [3:0]       selp,
    output logic [3:0]       seln,
    output logic [8:0]       code,
    output logic             comp_clk,
    output logic             comp_clkb
);

    localparam int WAIT_BITS = $clog2(WAKE_CYCLES + SETTLE_CYCLES + LADDER_CYCLES + 1);

    localparam logic [2:0] PHASE_IDLE = 3'd0;
    localparam logic [2:0] PHASE_LOAD = 3'd1;
    localparam logic [2:0] PHASE_WAIT = 3'd2;
    localparam logic [2:0] PHASE_DECIDE = 3'd3;
    localparam logic [2:0] PHASE_FINISH = 3'd4;

    logic [2:0] phase;
    logic [WAIT_BITS - 1:0] wait_count;
    logic [WAIT_BITS - 1:0] wake_count;
    logic awake;
    logic full_read;
    logic [2:0] reading_index;
    logic swapped;
    logic [3:0] bit_index;
    logic [8:0] direct_code;
    logic direct_above;
    logic direct_below;
    logic [9:0] threshold;
    logic [7:0][9:0] offset_sums;

    logic above;
    logic below;
    logic [8:0] kept_code;
    logic [8:0] next_code;
    logic [3:0] select;
    logic signed [11:0] direct_half;
    logic signed [11:0] swapped_half;
    logic [8:0] direct_decision_code;
    logic [8:0] swapped_decision_code;

    // comparator decision and the search step
    always_comb begin
        above = compp && !compn;
        below = compn && !compp;
        kept_code = above ? code : code & ~(9'd1 << bit_index);
        next_code = kept_code | ((bit_index == '0) ? 9'd0 : (9'd1 << (bit_index - 1'b1)));
        select = {reading_index, 1'b0};
    end

    // ladder codes of a single decision
    // The offset sum of the last full reading places the direct and swapped codes either side of
    // the comparator's offset, so that one pair of cycles decides about the threshold itself. Each
    // search result is rounded down, so the sum is kept one above the two codes.
    always_comb begin
        direct_half = (12'sd1 + $signed(12'(threshold)) + $signed(12'(offset_sums[reading_index]))
                       - 12'sd511) >>> 1;
        swapped_half = (12'sd1 + 12'sd511 - $signed(12'(threshold))
                        + $signed(12'(offset_sums[reading_index]))) >>> 1;
        direct_decision_code = (direct_half < 0) ? 9'd0 : (direct_half > 12'sd511) ? 9'd511
                             : 9'(direct_half);
        swapped_decision_code = (swapped_half < 0) ? 9'd0 : (swapped_half > 12'sd511) ? 9'd511
                              : 9'(swapped_half);
    end

    // monitor wake-up time
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            wake_count <= '0;
            awake <= 1'b0;
        end else if (!enable) begin
            wake_count <= '0;
            awake <= 1'b0;
        end else if (wake_count == WAIT_BITS'(WAKE_CYCLES)) begin
            awake <= 1'b1;
        end else begin
            wake_count <= wake_count + 1'b1;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= PHASE_IDLE;
            wait_count <= '0;
            full_read <= 1'b0;
            reading_index <= '0;
            swapped <= 1'b0;
            bit_index <= '0;
            direct_code <= '0;
            direct_above <= 1'b0;
            direct_below <= 1'b0;
            threshold <= '0;
            offset_sums <= {8{10'd511}};
            readings <= {8{10'd511}};
            read_done <= 1'b0;
            decide_done <= 1'b0;
            decide_above <= 1'b0;
            decide_below <= 1'b0;
            busy <= 1'b0;
            selp <= '0;
            seln <= '0;
            code <= pll_logic_pkg::LADDER_IDLE;
            comp_clk <= 1'b1;
            comp_clkb <= 1'b0;
        end else begin
            read_done <= 1'b0;
            decide_done <= 1'b0;

            if (!enable) begin
                phase <= PHASE_IDLE;
                busy <= 1'b0;
                selp <= '0;
                seln <= '0;
                code <= pll_logic_pkg::LADDER_IDLE;
                comp_clk <= 1'b1;
                comp_clkb <= 1'b0;
            end else begin
                case (phase)
                    // The clock falls a cycle ahead of any code change, because the ladder must
                    // not move while the comparator samples it.
                    PHASE_IDLE: begin
                        if (read_start || decide_start) begin
                            full_read <= read_start;
                            reading_index <= read_start ? 3'd0 : decide_reading;
                            threshold <= decide_threshold;
                            swapped <= 1'b0;
                            busy <= 1'b1;
                            comp_clk <= 1'b0;
                            comp_clkb <= 1'b1;
                            phase <= PHASE_LOAD;
                        end
                    end

                    // selectors and the first code of a search or a decision
                    PHASE_LOAD: begin
                        selp <= select | {3'b000, swapped};
                        seln <= select | {3'b000, !swapped};
                        bit_index <= 4'd8;
                        if (full_read) begin
                            code <= 9'd256;
                        end else if (!swapped) begin
                            code <= direct_decision_code;
                        end else begin
                            code <= swapped_decision_code;
                        end
                        wait_count <= WAIT_BITS'(SETTLE_CYCLES);
                        phase <= PHASE_WAIT;
                    end

                    // autozero while the averages and the ladder settle
                    PHASE_WAIT: begin
                        if (wait_count == '0 && awake) begin
                            comp_clk <= 1'b0;
                            comp_clkb <= 1'b1;
                            phase <= PHASE_DECIDE;
                        end else begin
                            comp_clk <= 1'b1;
                            comp_clkb <= 1'b0;
                            if (wait_count != '0) begin
                                wait_count <= wait_count - 1'b1;
                            end
                        end
                    end

                    // use the decision made while the clock was low
                    PHASE_DECIDE: begin
                        if (!full_read && !swapped) begin
                            direct_above <= above;
                            direct_below <= below;
                            swapped <= 1'b1;
                            phase <= PHASE_LOAD;
                        end else if (!full_read) begin
                            decide_above <= direct_above && below;
                            decide_below <= direct_below && above;
                            phase <= PHASE_FINISH;
                        end else if (bit_index != '0) begin
                            code <= next_code;
                            bit_index <= bit_index - 1'b1;
                            wait_count <= WAIT_BITS'(LADDER_CYCLES);
                            phase <= PHASE_WAIT;
                        end else if (!swapped) begin
                            direct_code <= kept_code;
                            swapped <= 1'b1;
                            phase <= PHASE_LOAD;
                        end else begin
                            readings[reading_index] <= 10'(direct_code) + 10'd511 - 10'(kept_code);
                            offset_sums[reading_index] <= 10'(direct_code) + 10'(kept_code) + 10'd1;
                            swapped <= 1'b0;
                            if (reading_index == 3'd7) begin
                                phase <= PHASE_FINISH;
                            end else begin
                                reading_index <= reading_index + 1'b1;
                                phase <= PHASE_LOAD;
                            end
                        end
                    end

                    // clock back high, codes left in place
                    PHASE_FINISH: begin
                        comp_clk <= 1'b1;
                        comp_clkb <= 1'b0;
                        busy <= 1'b0;
                        read_done <= full_read;
                        decide_done <= !full_read;
                        phase <= PHASE_IDLE;
                    end

                    default: phase <= PHASE_IDLE;
                endcase
            end
        end
    end

endmodule
