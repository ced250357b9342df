// SAR phase trim

`timescale 1ns / 1ps

module phase_trim #(
    parameter int DUTY_TARGET = 429,
    parameter int HALF_STEP = 1
) (
    input  logic            clk,
    input  logic            reset_n,
    input  logic            run,

    output logic            read_start,
    input  logic            read_done,
    input  logic [7:0][9:0] readings,

    output logic            decide_start,
    output logic [2:0]      decide_reading,
    output logic [9:0]      decide_threshold,
    input  logic            decide_done,
    input  logic            decide_above,
    input  logic            decide_below,

    output logic            trim_preset,
    output logic            trim_load,
    output logic [2:0]      trim_index,
    output logic [5:0]      trim_value,

    output logic            rail_hit,
    output logic            done
);

    import pll_logic_pkg::*;

    localparam logic [2:0] PHASE_IDLE = 3'd0;
    localparam logic [2:0] PHASE_READ_BEFORE = 3'd1;
    localparam logic [2:0] PHASE_STEP = 3'd2;
    localparam logic [2:0] PHASE_DECIDE = 3'd3;
    localparam logic [2:0] PHASE_READ_AFTER = 3'd4;
    localparam logic [2:0] PHASE_FINISHED = 3'd5;

    logic [2:0] phase;
    logic [2:0] step;
    logic [2:0] decision;
    logic [5:0] code;
    logic [5:0] trial;
    logic last_above;
    logic [9:0] target;

    logic [2:0] step_trim;
    logic [2:0] step_reading;
    logic signed [12:0] step_target;
    logic [9:0] step_target_limited;
    logic signed [12:0] threshold_wide;
    logic [9:0] threshold_limited;

    logic [5:0] kept;
    logic [5:0] next_trial;
    logic [5:0] final_code;
    logic rail;

    function automatic logic signed [12:0] wide(input logic [9:0] value);
        return $signed({3'b000, value});
    endfunction

    // Rising edges first and then the falling edges of 0 and 180, so that the duty trim moves no
    // rising edge. Each rising-edge target holds the XOR reading where the edge spacing of the
    // reading before trim would be right, which stays valid while the earlier steps move
    // other edges.
    always_comb begin
        case (step)
            3'd0: begin
                step_trim = TRIM_TR180;
                step_reading = READ_X12;
                step_target = (wide(readings[READ_X12]) - wide(readings[READ_X01]) - wide(readings[READ_D0])
                               + wide(readings[READ_D180]) + 13'sd1023) >>> 1;
            end
            3'd1: begin
                step_trim = TRIM_TR90;
                step_reading = READ_X01;
                step_target = (wide(readings[READ_X01]) - wide(readings[READ_D0])
                               + wide(readings[READ_D90]) + 13'sd512) >>> 1;
            end
            3'd2: begin
                step_trim = TRIM_TR270;
                step_reading = READ_X23;
                step_target = (wide(readings[READ_X23]) - wide(readings[READ_D180])
                               + wide(readings[READ_D270]) + 13'sd512) >>> 1;
            end
            3'd3: begin
                step_trim = TRIM_TF0;
                step_reading = READ_D0;
                step_target = 13'(DUTY_TARGET);
            end
            default: begin
                step_trim = TRIM_TF180;
                step_reading = READ_D180;
                step_target = 13'(DUTY_TARGET);
            end
        endcase
        step_target_limited = (step_target < 0) ? 10'd0 : (step_target > 13'sd1022) ? 10'd1022
                            : 10'(step_target);
    end

    // The last decision of a step asks whether the code is within half a DAC step of the target,
    // on the side away from the other candidate.
    always_comb begin
        if (decision != 3'd6) begin
            threshold_wide = wide(target);
        end else if (last_above) begin
            threshold_wide = wide(target) + 13'(HALF_STEP);
        end else begin
            threshold_wide = wide(target) - 13'(HALF_STEP);
        end
        threshold_limited = (threshold_wide < 0) ? 10'd0 : (threshold_wide > 13'sd1022) ? 10'd1022
                          : 10'(threshold_wide);
    end

    // search step, and the choice after the last decision
    // A last trial of 1 that reads high leaves code 0 untested, so the last decision is made at
    // code 0 itself and a high reading there is a rail.
    always_comb begin
        kept = decide_above ? code : trial;
        next_trial = kept | (6'd16 >> decision);
        if (last_above && trial == 6'd1) begin
            final_code = 6'd0;
            rail = decide_above;
        end else if (last_above) begin
            final_code = decide_above ? code : trial;
            rail = 1'b0;
        end else begin
            final_code = (decide_below && code != 6'd63) ? code + 6'd1 : code;
            rail = decide_below && code == 6'd63;
        end
    end

    assign decide_threshold = threshold_limited;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= PHASE_IDLE;
            step <= '0;
            decision <= '0;
            code <= '0;
            trial <= '0;
            last_above <= 1'b0;
            target <= '0;
            read_start <= 1'b0;
            decide_start <= 1'b0;
            decide_reading <= '0;
            trim_preset <= 1'b0;
            trim_load <= 1'b0;
            trim_index <= TRIM_TR0;
            trim_value <= TRIM_MID;
            rail_hit <= 1'b0;
            done <= 1'b0;
        end else begin
            read_start <= 1'b0;
            decide_start <= 1'b0;
            trim_preset <= 1'b0;
            trim_load <= 1'b0;
            rail_hit <= 1'b0;
            done <= 1'b0;

            if (!run) begin
                phase <= PHASE_IDLE;
            end else begin
                case (phase)
                    // mid codes, then the reading before trim
                    PHASE_IDLE: begin
                        trim_preset <= 1'b1;
                        step <= '0;
                        read_start <= 1'b1;
                        phase <= PHASE_READ_BEFORE;
                    end

                    PHASE_READ_BEFORE: begin
                        if (read_done) begin
                            phase <= PHASE_STEP;
                        end
                    end

                    // first trial of a step at mid code
                    PHASE_STEP: begin
                        target <= step_target_limited;
                        code <= '0;
                        trial <= 6'd32;
                        trim_index <= step_trim;
                        trim_value <= 6'd32;
                        trim_load <= 1'b1;
                        decision <= '0;
                        decide_reading <= step_reading;
                        decide_start <= 1'b1;
                        phase <= PHASE_DECIDE;
                    end

                    PHASE_DECIDE: begin
                        // keep the bit unless the reading is above the target
                        if (decide_done && decision < 3'd5) begin
                            code <= kept;
                            trial <= next_trial;
                            trim_value <= next_trial;
                            trim_load <= 1'b1;
                            decision <= decision + 1'b1;
                            decide_start <= 1'b1;
                        // the last trial is odd, so the pair is its code and the one below
                        end else if (decide_done && decision == 3'd5) begin
                            last_above <= decide_above;
                            code <= decide_above ? code : trial;
                            decision <= 3'd6;
                            if (decide_above && trial == 6'd1) begin
                                trim_value <= 6'd0;
                                trim_load <= 1'b1;
                            end
                            decide_start <= 1'b1;
                        end else if (decide_done) begin
                            trim_value <= final_code;
                            trim_load <= 1'b1;
                            rail_hit <= rail;
                            if (step == 3'd4) begin
                                read_start <= 1'b1;
                                phase <= PHASE_READ_AFTER;
                            end else begin
                                step <= step + 1'b1;
                                phase <= PHASE_STEP;
                            end
                        end
                    end

                    PHASE_READ_AFTER: begin
                        if (read_done) begin
                            done <= 1'b1;
                            phase <= PHASE_FINISHED;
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
