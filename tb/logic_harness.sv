// Logic bench harness

`timescale 1ps / 1fs

module logic_harness;

    localparam realtime FB_HIGH = 4000.0;

    // set from the bench
    logic [47:0] reference_half_fs = '0;
    logic [47:0] fb_first_fs = '0;
    logic [47:0] fb_second_fs = '0;
    logic [1:0] fb_edges = 2'd0;
    logic fb_serial = 1'b0;
    logic lock_err_next = 1'b0;
    logic decision_next = 1'b0;
    logic decision_serial = 1'b0;

    logic clk_ref = 1'b0;
    logic reset_n;
    logic fb = 1'b0;
    logic lock_err = 1'b0;
    logic compp = 1'b0;
    logic compn = 1'b1;
    logic [4:0] reg_address = 5'd0;
    logic [7:0] reg_write_data = 8'd0;
    logic reg_write = 1'b0;

    logic [7:0] reg_read_data;
    logic en, preset, comp_clk, comp_clkb, mon_en;
    logic [3:0] band, selp, seln;
    logic [2:0] start;
    logic [5:0] tr0, tf0, tr90, tf90, tr180, tf180, tr270, tf270;
    logic [8:0] code;

    // grouped views for the bench, read once a cycle
    logic [15:0] plant_view;
    logic [47:0] trim_view;
    logic [7:0] select_view;

    pll_logic dut (
        .clk_ref(clk_ref),
        .reset_n(reset_n),
        .fb(fb),
        .lock_err(lock_err),
        .compp(compp),
        .compn(compn),
        .reg_address(reg_address),
        .reg_write_data(reg_write_data),
        .reg_write(reg_write),
        .reg_read_data(reg_read_data),
        .en(en),
        .preset(preset),
        .band(band),
        .start(start),
        .tr0(tr0),
        .tf0(tf0),
        .tr90(tr90),
        .tf90(tf90),
        .tr180(tr180),
        .tf180(tf180),
        .tr270(tr270),
        .tf270(tf270),
        .code(code),
        .selp(selp),
        .seln(seln),
        .comp_clk(comp_clk),
        .comp_clkb(comp_clkb),
        .mon_en(mon_en)
    );

    assign plant_view = {dut.state, mon_en, en, preset, start, band, 1'b0, dut.fb_counter.gate};
    assign trim_view = {tf270, tr270, tf180, tr180, tf90, tr90, tf0, tr0};
    assign select_view = {selp, seln};

    // reference clock
    initial begin
        wait (reference_half_fs > 0);
        forever begin
            #(reference_half_fs / 1000.0) clk_ref = ~clk_ref;
        end
    end

    // fb edges of this reference period, timed from the reference edge
    always @(fb_serial) begin
        if (fb_edges != 2'd0) begin
            fb <= #(fb_first_fs / 1000.0) 1'b1;
            fb <= #(fb_first_fs / 1000.0 + FB_HIGH) 1'b0;
        end
        if (fb_edges == 2'd2) begin
            fb <= #(fb_second_fs / 1000.0) 1'b1;
            fb <= #(fb_second_fs / 1000.0 + FB_HIGH) 1'b0;
        end
    end

    // lock_err changes half a period ahead of the edge that samples it, as the detector's does
    always @(negedge clk_ref) begin
        lock_err <= lock_err_next;
    end

    // The comparator's outputs hold the old decision for 1 ns after the clock falls and are both
    // low until the new one regenerates, so a decision sampled too early reads as no decision.
    always @(decision_serial) begin
        compp <= #1000 1'b0;
        compn <= #1000 1'b0;
        compp <= #9000 decision_next;
        compn <= #9000 !decision_next;
    end

endmodule
