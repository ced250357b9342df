// Start-up sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int BIAS_CYCLES = 100,
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_CYCLES = 4,
    parameter int TIMEOUT_CYCLES = 4096
) (
    input  logic       clk,
    input  logic       reset_n,

    input  logic       enable,
    input  logic       auto_relock,
    input  logic       manual_band,
    input  logic       manual_start,
    input  logic       manual_trim,
    input  logic       refresh_pending,
    input  logic       lock_err,

    input  logic       band_done,
    input  logic       band_fail,
    input  logic       start_done,
    input  logic       trim_done,
    input  logic       read_done,

    output logic [2:0] state,
    output logic       en,
    output logic       preset,
    output logic       mon_en,
    output logic       locked,
    output logic       band_run,
    output logic       start_run,
    output logic       trim_run,
    output logic       refresh_start,
    output logic       refresh_done,
    output logic       calibration_begin,
    output logic       cal_fail_set,
    output logic       timeout_set,
    output logic       lost_set
);

    import pll_logic_pkg::*;

    localparam int BIAS_BITS = $clog2(BIAS_CYCLES + 1);

    logic [BIAS_BITS - 1:0] bias_count;
    logic trimmed;
    logic refreshing;
    logic lost;
    logic lost_seen;
    logic timeout;
    logic go;
    logic lost_event;
    logic [2:0] after_bias;
    logic [2:0] next_state;
    logic refresh_begin;
    logic refreshing_next;

    // lock detector, live from preset release to the end of READY
    assign go = state == STATE_ACQUIRE || state == STATE_TRIM || state == STATE_READY;

    acquire #(
        .LOCK_CYCLES(LOCK_CYCLES),
        .LOSS_CYCLES(LOSS_CYCLES),
        .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
    ) lock_detector (
        .clk(clk),
        .reset_n(reset_n),
        .go(go),
        .lock_err(lock_err),
        .preset(preset),
        .locked(locked),
        .lost(lost),
        .timeout(timeout)
    );

    assign lost_event = lost && !lost_seen;
    assign band_run = state == STATE_BAND;
    assign start_run = state == STATE_START;
    assign trim_run = state == STATE_TRIM;

    // first calibration state after bias, and again after a relock
    always_comb begin
        if (!manual_band) begin
            after_bias = STATE_BAND;
        end else if (!manual_start) begin
            after_bias = STATE_START;
        end else begin
            after_bias = STATE_ACQUIRE;
        end
    end

    // state transitions
    always_comb begin
        next_state = state;
        case (state)
            STATE_RESET: next_state = STATE_BIAS;
            STATE_BIAS: next_state = (bias_count == '0) ? after_bias : STATE_BIAS;
            STATE_BAND: begin
                if (band_done) begin
                    next_state = band_fail ? STATE_FAULT : manual_start ? STATE_ACQUIRE : STATE_START;
                end
            end
            STATE_START: next_state = start_done ? STATE_ACQUIRE : STATE_START;
            STATE_ACQUIRE: begin
                if (locked) begin
                    next_state = (manual_trim || trimmed) ? STATE_READY : STATE_TRIM;
                end else if (timeout) begin
                    next_state = STATE_FAULT;
                end
            end
            STATE_TRIM: begin
                if (lost_event) begin
                    next_state = auto_relock ? after_bias : STATE_READY;
                end else if (trim_done) begin
                    next_state = STATE_READY;
                end
            end
            STATE_READY: begin
                if (lost_event && auto_relock) begin
                    next_state = after_bias;
                end
            end
            default: next_state = STATE_FAULT;
        endcase
    end

    // monitor reads on request in READY
    // A read cut short by a relock leaves the request pending, so it is served on the next READY.
    // The request clears a cycle after refresh_done, so no read begins while that pulse is out.
    always_comb begin
        refresh_begin = state == STATE_READY && next_state == STATE_READY && !refreshing && !refresh_done
                     && refresh_pending;
        refreshing_next = next_state == STATE_READY && (refresh_begin || (refreshing && !read_done));
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= STATE_RESET;
            bias_count <= '0;
            trimmed <= 1'b0;
            refreshing <= 1'b0;
            lost_seen <= 1'b0;
            en <= 1'b0;
            mon_en <= 1'b0;
            refresh_start <= 1'b0;
            refresh_done <= 1'b0;
            calibration_begin <= 1'b0;
            cal_fail_set <= 1'b0;
            timeout_set <= 1'b0;
            lost_set <= 1'b0;
        end else begin
            refresh_start <= 1'b0;
            refresh_done <= 1'b0;
            calibration_begin <= 1'b0;
            cal_fail_set <= 1'b0;
            timeout_set <= 1'b0;
            lost_set <= 1'b0;
            lost_seen <= lost;

            if (!enable) begin
                state <= STATE_RESET;
                trimmed <= 1'b0;
                refreshing <= 1'b0;
                en <= 1'b0;
                mon_en <= 1'b0;
            end else begin
                state <= next_state;
                en <= 1'b1;

                if (state == STATE_RESET) begin
                    bias_count <= BIAS_BITS'(BIAS_CYCLES);
                    calibration_begin <= 1'b1;
                end else if (state == STATE_BIAS && bias_count != '0) begin
                    bias_count <= bias_count - 1'b1;
                end

                // results for the flags
                if (state == STATE_BAND && band_done && band_fail) begin
                    cal_fail_set <= 1'b1;
                end
                if (state == STATE_ACQUIRE && !locked && timeout) begin
                    timeout_set <= 1'b1;
                end
                if (lost_event) begin
                    lost_set <= 1'b1;
                end
                if (state == STATE_TRIM && trim_done && !lost_event) begin
                    trimmed <= 1'b1;
                end

                refreshing <= refreshing_next;
                refresh_start <= refresh_begin;
                refresh_done <= refreshing && read_done && next_state == STATE_READY;
                mon_en <= next_state == STATE_TRIM || refreshing_next;
            end
        end
    end

endmodule
