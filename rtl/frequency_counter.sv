// fb frequency counter

`timescale 1ns / 1ps

module frequency_counter #(
    parameter int WINDOW_CYCLES = 1024,
    parameter int DRAIN_LIMIT = 64
) (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        fb,
    input  logic        start,
    output logic        done,
    output logic [11:0] count
);

    localparam int WINDOW_BITS = $clog2(WINDOW_CYCLES + 1);
    localparam int DRAIN_BITS = $clog2(DRAIN_LIMIT + 1);

    localparam logic [1:0] PHASE_IDLE = 2'd0;
    localparam logic [1:0] PHASE_OPEN = 2'd1;
    localparam logic [1:0] PHASE_DRAIN = 2'd2;

    logic [1:0] phase;
    logic [WINDOW_BITS - 1:0] window_count;
    logic [DRAIN_BITS - 1:0] drain_count;
    logic gate;
    logic expected_ack;

    logic gate_meta, gate_sync, counting;
    logic ack;
    logic [11:0] fb_count;

    logic counting_meta, counting_sync;
    logic ack_meta, ack_sync;

    // fb domain
    // Every flop here holds or clears while gate is low, so the asynchronous release of reset
    // near an fb edge cannot leave a wrong value.
    always_ff @(posedge fb or negedge reset_n) begin
        if (!reset_n) begin
            gate_meta <= 1'b0;
            gate_sync <= 1'b0;
            counting <= 1'b0;
            ack <= 1'b0;
            fb_count <= '0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;

            if (gate_sync) begin
                if (!counting) begin
                    counting <= 1'b1;
                    ack <= ~ack;
                    fb_count <= 12'd1;
                end else if (fb_count != '1) begin
                    fb_count <= fb_count + 1'b1;
                end
            end else begin
                counting <= 1'b0;
            end
        end
    end

    // synchronisers back to clk
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            counting_meta <= 1'b0;
            counting_sync <= 1'b0;
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
        end else begin
            counting_meta <= counting;
            counting_sync <= counting_meta;
            ack_meta <= ack;
            ack_sync <= ack_meta;
        end
    end

    // window and held count
    // The count is taken only once the fb side has stopped counting, so every bit is still.
    // An fb that never answered the window, or stopped inside it, reads as zero.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= PHASE_IDLE;
            window_count <= '0;
            drain_count <= '0;
            gate <= 1'b0;
            expected_ack <= 1'b0;
            done <= 1'b0;
            count <= '0;
        end else begin
            done <= 1'b0;

            case (phase)
                PHASE_IDLE: begin
                    if (start) begin
                        gate <= 1'b1;
                        expected_ack <= ~expected_ack;
                        window_count <= WINDOW_BITS'(WINDOW_CYCLES - 1);
                        phase <= PHASE_OPEN;
                    end
                end

                PHASE_OPEN: begin
                    if (window_count == '0) begin
                        gate <= 1'b0;
                        drain_count <= DRAIN_BITS'(DRAIN_LIMIT);
                        phase <= PHASE_DRAIN;
                    end else begin
                        window_count <= window_count - 1'b1;
                    end
                end

                PHASE_DRAIN: begin
                    if (!counting_sync && drain_count < DRAIN_BITS'(DRAIN_LIMIT - 4)) begin
                        count <= (ack_sync == expected_ack) ? fb_count : '0;
                        done <= 1'b1;
                        phase <= PHASE_IDLE;
                    end else if (drain_count == '0) begin
                        count <= '0;
                        done <= 1'b1;
                        phase <= PHASE_IDLE;
                    end else begin
                        drain_count <= drain_count - 1'b1;
                    end
                end

                default: phase <= PHASE_IDLE;
            endcase
        end
    end

endmodule
