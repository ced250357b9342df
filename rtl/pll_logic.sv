// PLL control logic

`timescale 1ns / 1ps

module pll_logic #(
    parameter int BIAS_CYCLES = 100,
    parameter int WINDOW_CYCLES = 1024,
    parameter int TARGET_COUNT = 1024,
    parameter int FAIL_COUNTS = 7,
    parameter int BAND_SETTLE_CYCLES = 64,
    parameter int TAP_SETTLE_CYCLES = 256,
    parameter int LOCK_CYCLES = 64,
    parameter int LOSS_CYCLES = 4,
    parameter int TIMEOUT_CYCLES = 4096,
    parameter int SETTLE_CYCLES = 104,
    parameter int LADDER_CYCLES = 24,
    parameter int WAKE_CYCLES = 400,
    parameter int DUTY_TARGET = 429,
    parameter int HALF_STEP = 1
) (
    input  logic       clk_ref,
    input  logic       reset_n,
    input  logic       fb,
    input  logic       lock_err,
    input  logic       compp,
    input  logic       compn,

    input  logic [4:0] reg_address,
    input  logic [7:0] reg_write_data,
    input  logic       reg_write,
    output logic [7:0] reg_read_data,

    output logic       en,
    output logic       preset,
    output logic [3:0] band,
    output logic [2:0] start,
    output logic [5:0] tr0,
    output logic [5:0] tf0,
    output logic [5:0] tr90,
    output logic [5:0] tf90,
    output logic [5:0] tr180,
    output logic [5:0] tf180,
    output logic [5:0] tr270,
    output logic [5:0] tf270,
    output logic [8:0] code,
    output logic [3:0] selp,
    output logic [3:0] seln,
    output logic       comp_clk,
    output logic       comp_clkb,
    output logic       mon_en
);

    import pll_logic_pkg::*;

    logic reset_meta, reset_sync;

    logic enable, auto_relock, manual_band, manual_start, manual_trim;
    logic refresh_pending, refresh_start, refresh_done;
    logic [2:0] state;
    logic locked;
    logic band_run, start_run, trim_run;
    logic calibration_begin, cal_fail_set, timeout_set, lost_set;

    logic count_done;
    logic [11:0] count;
    logic band_count_start, start_count_start;

    logic [3:0] search_band;
    logic band_done, band_fail;
    logic signed [7:0] band_error;

    logic [2:0] select_tap;
    logic start_done;
    logic signed [7:0] count0, count7, chord;

    logic trim_read_start, trim_done, rail_hit;
    logic decide_start, decide_done, decide_above, decide_below;
    logic [2:0] decide_reading;
    logic [9:0] decide_threshold;
    logic trim_preset, trim_load;
    logic [2:0] trim_index;
    logic [5:0] trim_value;

    logic read_done, busy;
    logic [7:0][9:0] readings;

    logic [3:0] band_register;
    logic [2:0] start_register;
    logic [7:0][5:0] trims;

    // reset release on clk_ref
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    registers register_block (
        .clk(clk_ref),
        .reset_n(reset_sync),
        .address(reg_address),
        .write_data(reg_write_data),
        .write(reg_write),
        .read_data(reg_read_data),
        .enable(enable),
        .auto_relock(auto_relock),
        .manual_band(manual_band),
        .manual_start(manual_start),
        .manual_trim(manual_trim),
        .refresh_pending(refresh_pending),
        .refresh_done(refresh_done),
        .state(state),
        .locked(locked),
        .busy(busy),
        .calibration_begin(calibration_begin),
        .cal_fail_set(cal_fail_set),
        .timeout_set(timeout_set),
        .trim_sat_set(rail_hit),
        .lost_set(lost_set),
        .band_load(band_done),
        .band_value(search_band),
        .start_load(start_done),
        .start_value(select_tap),
        .trim_preset(trim_preset),
        .trim_load(trim_load),
        .trim_index(trim_index),
        .trim_value(trim_value),
        .band(band_register),
        .start(start_register),
        .trims(trims),
        .count0(count0),
        .count7(count7),
        .chord(chord),
        .band_error(band_error),
        .readings(readings)
    );

    sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES),
        .LOCK_CYCLES(LOCK_CYCLES),
        .LOSS_CYCLES(LOSS_CYCLES),
        .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
    ) sequence_control (
        .clk(clk_ref),
        .reset_n(reset_sync),
        .enable(enable),
        .auto_relock(auto_relock),
        .manual_band(manual_band),
        .manual_start(manual_start),
        .manual_trim(manual_trim),
        .refresh_pending(refresh_pending),
        .lock_err(lock_err),
        .band_done(band_done),
        .band_fail(band_fail),
        .start_done(start_done),
        .trim_done(trim_done),
        .read_done(read_done),
        .state(state),
        .en(en),
        .preset(preset),
        .mon_en(mon_en),
        .locked(locked),
        .band_run(band_run),
        .start_run(start_run),
        .trim_run(trim_run),
        .refresh_start(refresh_start),
        .refresh_done(refresh_done),
        .calibration_begin(calibration_begin),
        .cal_fail_set(cal_fail_set),
        .timeout_set(timeout_set),
        .lost_set(lost_set)
    );

    frequency_counter #(
        .WINDOW_CYCLES(WINDOW_CYCLES)
    ) fb_counter (
        .clk(clk_ref),
        .reset_n(reset_sync),
        .fb(fb),
        .start(band_count_start || start_count_start),
        .done(count_done),
        .count(count)
    );

    band_search #(
        .TARGET_COUNT(TARGET_COUNT),
        .FAIL_COUNTS(FAIL_COUNTS),
        .ENTRY_SETTLE_CYCLES(TAP_SETTLE_CYCLES),
        .BAND_SETTLE_CYCLES(BAND_SETTLE_CYCLES)
    ) band_finder (
        .clk(clk_ref),
        .reset_n(reset_sync),
        .run(band_run),
        .count_done(count_done),
        .count(count),
        .count_start(band_count_start),
        .band(search_band),
        .done(band_done),
        .fail(band_fail),
        .band_error(band_error)
    );

    start_select #(
        .TARGET_COUNT(TARGET_COUNT),
        .TAP_SETTLE_CYCLES(TAP_SETTLE_CYCLES)
    ) start_finder (
        .clk(clk_ref),
        .reset_n(reset_sync),
        .run(start_run),
        .count_done(count_done),
        .count(count),
        .count_start(start_count_start),
        .tap(select_tap),
        .done(start_done),
        .count0(count0),
        .count7(count7),
        .chord(chord)
    );

    phase_trim #(
        .DUTY_TARGET(DUTY_TARGET),
        .HALF_STEP(HALF_STEP)
    ) trim_control (
        .clk(clk_ref),
        .reset_n(reset_sync),
        .run(trim_run),
        .read_start(trim_read_start),
        .read_done(read_done),
        .readings(readings),
        .decide_start(decide_start),
        .decide_reading(decide_reading),
        .decide_threshold(decide_threshold),
        .decide_done(decide_done),
        .decide_above(decide_above),
        .decide_below(decide_below),
        .trim_preset(trim_preset),
        .trim_load(trim_load),
        .trim_index(trim_index),
        .trim_value(trim_value),
        .rail_hit(rail_hit),
        .done(trim_done)
    );

    monitor_converter #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .LADDER_CYCLES(LADDER_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) converter (
        .clk(clk_ref),
        .reset_n(reset_sync),
        .enable(mon_en),
        .compp(compp),
        .compn(compn),
        .read_start(trim_read_start || refresh_start),
        .read_done(read_done),
        .decide_start(decide_start),
        .decide_reading(decide_reading),
        .decide_threshold(decide_threshold),
        .decide_done(decide_done),
        .decide_above(decide_above),
        .decide_below(decide_below),
        .readings(readings),
        .busy(busy),
        .selp(selp),
        .seln(seln),
        .code(code),
        .comp_clk(comp_clk),
        .comp_clkb(comp_clkb)
    );

    // codes to the analog blocks
    // Band search and start selection drive their trial codes, and the registers hold the
    // result and any manual code. The outputs are registered so that a state change cannot glitch
    // the bank or the preset tap.
    always_ff @(posedge clk_ref or negedge reset_sync) begin
        if (!reset_sync) begin
            band <= BAND_PRESET;
            start <= MID_TAP;
        end else begin
            band <= (state == STATE_BAND) ? search_band : band_register;
            start <= (state == STATE_BAND) ? MID_TAP : (state == STATE_START) ? select_tap : start_register;
        end
    end

    assign tr0 = trims[TRIM_TR0];
    assign tf0 = trims[TRIM_TF0];
    assign tr90 = trims[TRIM_TR90];
    assign tf90 = trims[TRIM_TF90];
    assign tr180 = trims[TRIM_TR180];
    assign tf180 = trims[TRIM_TF180];
    assign tr270 = trims[TRIM_TR270];
    assign tf270 = trims[TRIM_TF270];

endmodule
