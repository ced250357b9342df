// Reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam int CYCLES_AFTER = 64;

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

    logic [84:0] outputs;
    logic [84:0] unknown;
    int samples = 0;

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

    assign outputs = {reg_read_data, en, preset, band, start, tr0, tf0, tr90, tf90, tr180, tf180,
                      tr270, tf270, code, selp, seln, comp_clk, comp_clkb, mon_en};

    // 50 MHz reference, fb near 50 MHz once the oscillator runs
    always #10 clk_ref = ~clk_ref;

    initial begin
        #95;
        forever #9.7 fb = ~fb;
    end

    // mark every output bit that is ever x or z
    task automatic sample();
        for (int i = 0; i < $bits(outputs); i++) begin
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown[i] = 1'b1;
            end
        end
        samples++;
    endtask

    initial begin
        unknown = '0;

        // outputs under reset, asserted from an unknown level as at power-up
        #2 reset_n = 1'b0;
        $display("reset asserted at %0t ps", $time);
        #1 sample();
        repeat (5) begin
            @(posedge clk_ref);
            #1 sample();
        end

        // release, then enable the sequence through the register port
        @(negedge clk_ref) reset_n = 1'b1;
        $display("reset released at %0t ps", $time);
        for (int cycle = 0; cycle < CYCLES_AFTER; cycle++) begin
            @(posedge clk_ref);
            #1 sample();
            if (cycle == 8) begin
                $display("enable written at cycle %0d after release", cycle);
                reg_write_data = 8'h01;
                reg_write = 1'b1;
            end else if (cycle == 9) begin
                reg_write = 1'b0;
                reg_write_data = 8'h00;
                reg_address = 5'h01;
            end
        end

        $display("state %0d, en %b, preset %b, band %0d, start %0d, code %0d after %0d samples",
                 dut.state, en, preset, band, start, code, samples);
        for (int i = 0; i < $bits(outputs); i++) begin
            if (unknown[i]) begin
                $display("unknown output bit %0d", i);
            end
        end
        $display("reset_unknowns = %0d", $countones(unknown));
        $finish;
    end

endmodule
