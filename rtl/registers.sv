// Register block

`timescale 1ns / 1ps

module registers (
    input  logic              clk,
    input  logic              reset_n,

    input  logic        [4:0] address,
    input  logic        [7:0] write_data,
    input  logic              write,
    output logic        [7:0] read_data,

    output logic              enable,
    output logic              auto_relock,
    output logic              manual_band,
    output logic              manual_start,
    output logic              manual_trim,
    output logic              refresh_pending,
    input  logic              refresh_done,

    input  logic        [2:0] state,
    input  logic              locked,
    input  logic              busy,
    input  logic              calibration_begin,
    input  logic              cal_fail_set,
    input  logic              timeout_set,
    input  logic              trim_sat_set,
    input  logic              lost_set,

    input  logic              band_load,
    input  logic        [3:0] band_value,
    input  logic              start_load,
    input  logic        [2:0] start_value,
    input  logic              trim_preset,
    input  logic              trim_load,
    input  logic        [2:0] trim_index,
    input  logic        [5:0] trim_value,
    output logic        [3:0] band,
    output logic        [2:0] start,
    output logic [7:0][5:0]   trims,

    input  logic signed [7:0] count0,
    input  logic signed [7:0] count7,
    input  logic signed [7:0] chord,
    input  logic signed [7:0] band_error,
    input  logic [7:0][9:0]   readings
);

    import pll_logic_pkg::*;

    logic cal_fail, timeout, trim_sat, lost, refused;
    logic accepted;
    logic [7:0] read_value;
    logic [2:0] reading_index;
    logic [9:0] selected_reading;
    logic [2:0] trim_address;

    assign reading_index = address[2:0];
    assign selected_reading = readings[reading_index];
    assign trim_address = 3'(address - ADDR_TRIM_FIRST);

    // A write is refused, and changes nothing but the refused flag, when the address is absent or
    // read-only, a reserved bit is set, a code is out of range, or its manual bit is clear.
    always_comb begin
        accepted = 1'b0;
        if (address == ADDR_CONTROL) begin
            accepted = write_data[7:6] == 2'b00;
        end else if (address == ADDR_FLAGS) begin
            accepted = write_data[7:5] == 3'b000;
        end else if (address == ADDR_BAND) begin
            accepted = manual_band && write_data[7:4] == 4'h0;
        end else if (address == ADDR_START) begin
            accepted = manual_start && write_data[7:3] == 5'h00;
        end else if (address >= ADDR_TRIM_FIRST && address <= ADDR_TRIM_LAST) begin
            accepted = manual_trim && write_data[7:6] == 2'b00;
        end
    end

    // read multiplexer
    always_comb begin
        read_value = 8'h00;
        if (address == ADDR_CONTROL) begin
            read_value = {2'b00, refresh_pending, manual_trim, manual_start, manual_band, auto_relock, enable};
        end else if (address == ADDR_STATUS) begin
            read_value = {3'b000, busy, locked, state};
        end else if (address == ADDR_FLAGS) begin
            read_value = {3'b000, refused, lost, trim_sat, timeout, cal_fail};
        end else if (address == ADDR_BAND) begin
            read_value = {4'h0, band};
        end else if (address == ADDR_START) begin
            read_value = {5'h00, start};
        end else if (address >= ADDR_TRIM_FIRST && address <= ADDR_TRIM_LAST) begin
            read_value = {2'b00, trims[trim_address]};
        end else if (address == ADDR_COUNT0) begin
            read_value = count0;
        end else if (address == ADDR_COUNT7) begin
            read_value = count7;
        end else if (address == ADDR_CHORD) begin
            read_value = chord;
        end else if (address >= ADDR_READING_FIRST && address <= ADDR_READING_LAST) begin
            read_value = selected_reading[7:0];
        end else if (address == ADDR_READING_HIGH_D) begin
            read_value = {readings[READ_D270][9:8], readings[READ_D180][9:8],
                          readings[READ_D90][9:8], readings[READ_D0][9:8]};
        end else if (address == ADDR_READING_HIGH_X) begin
            read_value = {readings[READ_X30][9:8], readings[READ_X23][9:8],
                          readings[READ_X12][9:8], readings[READ_X01][9:8]};
        end else if (address == ADDR_BAND_ERROR) begin
            read_value = band_error;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            read_data <= 8'h00;
            enable <= 1'b0;
            auto_relock <= 1'b0;
            manual_band <= 1'b0;
            manual_start <= 1'b0;
            manual_trim <= 1'b0;
            refresh_pending <= 1'b0;
            cal_fail <= 1'b0;
            timeout <= 1'b0;
            trim_sat <= 1'b0;
            lost <= 1'b0;
            refused <= 1'b0;
            band <= BAND_PRESET;
            start <= MID_TAP;
            trims <= {8{TRIM_MID}};
        end else begin
            read_data <= read_value;

            // host writes
            if (write && !accepted) begin
                refused <= 1'b1;
            end else if (write && address == ADDR_CONTROL) begin
                enable <= write_data[0];
                auto_relock <= write_data[1];
                manual_band <= write_data[2];
                manual_start <= write_data[3];
                manual_trim <= write_data[4];
                refresh_pending <= refresh_pending || write_data[5];
            end else if (write && address == ADDR_FLAGS) begin
                cal_fail <= cal_fail && !write_data[0];
                timeout <= timeout && !write_data[1];
                trim_sat <= trim_sat && !write_data[2];
                lost <= lost && !write_data[3];
                refused <= refused && !write_data[4];
            end else if (write && address == ADDR_BAND) begin
                band <= write_data[3:0];
            end else if (write && address == ADDR_START) begin
                start <= write_data[2:0];
            end else if (write) begin
                trims[trim_address] <= write_data[5:0];
            end

            // calibration results
            if (band_load) begin
                band <= band_value;
            end
            if (start_load) begin
                start <= start_value;
            end
            if (trim_preset) begin
                trims <= {8{TRIM_MID}};
            end else if (trim_load) begin
                trims[trim_index] <= trim_value;
            end

            // status flags, set after any clear in the same cycle
            if (calibration_begin) begin
                cal_fail <= 1'b0;
                timeout <= 1'b0;
                trim_sat <= 1'b0;
            end
            if (cal_fail_set) begin
                cal_fail <= 1'b1;
            end
            if (timeout_set) begin
                timeout <= 1'b1;
            end
            if (trim_sat_set) begin
                trim_sat <= 1'b1;
            end
            if (lost_set) begin
                lost <= 1'b1;
            end
            if (refresh_done) begin
                refresh_pending <= 1'b0;
            end
        end
    end

endmodule
