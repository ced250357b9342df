// Logic constants

`timescale 1ns / 1ps

package pll_logic_pkg;

    // sequencer states, as read in STATUS
    localparam logic [2:0] STATE_RESET = 3'd0;
    localparam logic [2:0] STATE_BIAS = 3'd1;
    localparam logic [2:0] STATE_BAND = 3'd2;
    localparam logic [2:0] STATE_START = 3'd3;
    localparam logic [2:0] STATE_ACQUIRE = 3'd4;
    localparam logic [2:0] STATE_TRIM = 3'd5;
    localparam logic [2:0] STATE_READY = 3'd6;
    localparam logic [2:0] STATE_FAULT = 3'd7;

    // monitor readings, in register order
    localparam logic [2:0] READ_D0 = 3'd0;
    localparam logic [2:0] READ_D90 = 3'd1;
    localparam logic [2:0] READ_D180 = 3'd2;
    localparam logic [2:0] READ_D270 = 3'd3;
    localparam logic [2:0] READ_X01 = 3'd4;
    localparam logic [2:0] READ_X12 = 3'd5;
    localparam logic [2:0] READ_X23 = 3'd6;
    localparam logic [2:0] READ_X30 = 3'd7;

    // trim codes, in register order
    localparam logic [2:0] TRIM_TR0 = 3'd0;
    localparam logic [2:0] TRIM_TF0 = 3'd1;
    localparam logic [2:0] TRIM_TR90 = 3'd2;
    localparam logic [2:0] TRIM_TF90 = 3'd3;
    localparam logic [2:0] TRIM_TR180 = 3'd4;
    localparam logic [2:0] TRIM_TF180 = 3'd5;
    localparam logic [2:0] TRIM_TR270 = 3'd6;
    localparam logic [2:0] TRIM_TF270 = 3'd7;

    // register addresses
    localparam logic [4:0] ADDR_CONTROL = 5'h00;
    localparam logic [4:0] ADDR_STATUS = 5'h01;
    localparam logic [4:0] ADDR_FLAGS = 5'h02;
    localparam logic [4:0] ADDR_BAND = 5'h03;
    localparam logic [4:0] ADDR_START = 5'h04;
    localparam logic [4:0] ADDR_TRIM_FIRST = 5'h05;
    localparam logic [4:0] ADDR_TRIM_LAST = 5'h0c;
    localparam logic [4:0] ADDR_COUNT0 = 5'h0d;
    localparam logic [4:0] ADDR_COUNT7 = 5'h0e;
    localparam logic [4:0] ADDR_CHORD = 5'h0f;
    localparam logic [4:0] ADDR_READING_FIRST = 5'h10;
    localparam logic [4:0] ADDR_READING_LAST = 5'h17;
    localparam logic [4:0] ADDR_READING_HIGH_D = 5'h18;
    localparam logic [4:0] ADDR_READING_HIGH_X = 5'h19;
    localparam logic [4:0] ADDR_BAND_ERROR = 5'h1a;

    // preset codes
    localparam logic [3:0] BAND_PRESET = 4'd8;
    localparam logic [2:0] MID_TAP = 3'd3;
    localparam logic [5:0] TRIM_MID = 6'd32;
    localparam logic [8:0] LADDER_IDLE = 9'd256;

endpackage
