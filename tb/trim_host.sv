// Trim bench host

`timescale 1ns / 1ps

module trim_host;

    import pll_logic_pkg::*;

    // as pll_logic instances them
    localparam int SETTLE_CYCLES = 104;
    localparam int LADDER_CYCLES = 24;
    localparam int WAKE_CYCLES = 400;
    localparam int DUTY_TARGET = 429;
    localparam int HALF_STEP = 1;

    localparam int RESET_CYCLES = 4;
    localparam int DEFAULT_CYCLE_LIMIT = 40000;
    localparam logic [31:0] STDIN = 32'h8000_0000;
    localparam logic [31:0] STDOUT = 32'h8000_0001;

    logic clk_ref = 1'b0;
    logic reset_n = 1'b0;
    logic run = 1'b0;
    logic compp = 1'b0;
    logic compn = 1'b0;

    logic read_start, read_done;
    logic [7:0][9:0] readings;
    logic decide_start, decide_done, decide_above, decide_below;
    logic [2:0] decide_reading;
    logic [9:0] decide_threshold;
    logic trim_preset, trim_load;
    logic [2:0] trim_index;
    logic [5:0] trim_value;
    logic rail_hit, done;
    logic busy;
    logic [3:0] selp, seln;
    logic [8:0] code;
    logic comp_clk, comp_clkb;

    logic [7:0][5:0] trims;

    integer cycle_limit;
    integer cycles = 0;
    integer reads = 0;
    integer status;
    logic comp_clk_before = 1'b1;
    logic busy_before = 1'b0;
    string reply;

    phase_trim #(
        .DUTY_TARGET(DUTY_TARGET),
        .HALF_STEP(HALF_STEP)
    ) trim_control (
        .clk(clk_ref),
        .reset_n(reset_n),
        .run(run),
        .read_start(read_start),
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
        .done(done)
    );

    monitor_converter #(
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .LADDER_CYCLES(LADDER_CYCLES),
        .WAKE_CYCLES(WAKE_CYCLES)
    ) converter (
        .clk(clk_ref),
        .reset_n(reset_n),
        .enable(run),
        .compp(compp),
        .compn(compn),
        .read_start(read_start),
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

    // trim code register
    always_ff @(posedge clk_ref or negedge reset_n) begin
        if (!reset_n) begin
            trims <= {8{TRIM_MID}};
        end else if (trim_preset) begin
            trims <= {8{TRIM_MID}};
        end else if (trim_load) begin
            trims[trim_index] <= trim_value;
        end
    end

    // 50 MHz reference
    always #10 clk_ref = ~clk_ref;

    // reset, then run
    initial begin
        if (!$value$plusargs("cycles=%d", cycle_limit)) begin
            cycle_limit = DEFAULT_CYCLE_LIMIT;
        end
        repeat (RESET_CYCLES) @(negedge clk_ref);
        reset_n = 1'b1;
        repeat (2) @(negedge clk_ref);
        run = 1'b1;
    end

    // cycle bound
    always @(posedge clk_ref) begin
        cycles <= cycles + 1;
        if (cycles >= cycle_limit) begin
            $fwrite(STDOUT, "timeout %0d\n", cycles);
            $fflush(STDOUT);
            $fatal(1, "no done within %0d cycles", cycle_limit);
        end
    end

    // Everything is reported and answered at the falling edge of clk_ref, half a cycle after the
    // logic's outputs change and half a cycle before the converter samples compp and compn.
    always @(negedge clk_ref) begin
        if (trim_preset) begin
            $fwrite(STDOUT, "preset %0d\n", cycles);
        end
        if (trim_load) begin
            $fwrite(STDOUT, "load %0d %0d %0d\n", cycles, trim_index, trim_value);
        end
        if (rail_hit) begin
            $fwrite(STDOUT, "rail_hit %0d\n", cycles);
        end
        if (read_done) begin
            $fwrite(STDOUT, "reading %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycles, reads,
                    readings[READ_D0], readings[READ_D90], readings[READ_D180], readings[READ_D270],
                    readings[READ_X01], readings[READ_X12], readings[READ_X23], readings[READ_X30]);
            reads = reads + 1;
        end

        // A fall of comp_clk while the converter was already busy is a decision. The fall that
        // starts a reading or a decision only parks the comparator ahead of the code change.
        compp = 1'b0;
        compn = 1'b0;
        if (!comp_clk && comp_clk_before && busy_before) begin
            $fwrite(STDOUT, "compare %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycles,
                    trims[0], trims[1], trims[2], trims[3], trims[4], trims[5], trims[6], trims[7],
                    selp, seln, code);
            $fflush(STDOUT);
            status = $fgets(reply, STDIN);
            if (status == 0) begin
                $fatal(1, "no reply to the comparator request at cycle %0d", cycles);
            end
            if (reply.len() != 4 || reply[1] != " " || reply[3] != "\n"
                || (reply[0] != "0" && reply[0] != "1") || (reply[2] != "0" && reply[2] != "1")) begin
                $fatal(1, "garbled reply at cycle %0d: '%s'", cycles, reply);
            end
            compp = (reply[0] == "1");
            compn = (reply[2] == "1");
        end
        comp_clk_before = comp_clk;
        busy_before = busy;

        if (done) begin
            $fwrite(STDOUT, "done %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", cycles,
                    trims[0], trims[1], trims[2], trims[3], trims[4], trims[5], trims[6], trims[7]);
            $fflush(STDOUT);
            $finish(0);
        end
        $fflush(STDOUT);
    end

endmodule
