// ILLUX test controller

`timescale 1ns / 1ps

module test_controller (
    input  logic TCK,
    input  logic TDI,
    input  logic TMODE,
    input  logic EN,
    input  logic READY,
    output logic CTL_INJ,
    output logic CTL_CHOP,
    output logic CTL_TOUT,
    output logic CTL_TLOOP
);

    localparam logic [7:0] KEY = 8'b1011_0100;

    localparam logic [1:0] NORMAL = 2'b00;
    localparam logic [1:0] GAIN   = 2'b01;
    localparam logic [1:0] QUIET  = 2'b10;
    localparam logic [1:0] LOOP   = 2'b11;

    logic        reset_n;
    logic [10:0] shift;
    logic [11:0] shift_next;
    logic [1:0]  mode;
    logic [1:0]  pending;
    logic        changing;
    logic        frame_valid;
    logic [1:0]  frame_mode;
    logic [1:0]  mode_next;
    logic        changing_next;
    logic        open_next;

    // Hold reset until the tester, enable and bias all agree. An always_comb
    // runs once after every process has started, so a reset already low at
    // time zero still reaches the flops as an edge and leaves none unknown.
    always_comb reset_n = TMODE & EN & READY;

    // Match the key, the code and its complement as the last bit arrives
    assign shift_next  = {shift, TDI};
    assign frame_mode  = shift_next[3:2];
    assign frame_valid = (shift_next[11:4] == KEY) && (shift_next[1:0] == ~frame_mode);

    // Open every switch for one TCK period before a new mode applies
    always_comb begin
        mode_next     = mode;
        changing_next = 1'b0;
        if (changing) begin
            mode_next = pending;
        end else if (frame_valid && frame_mode != mode) begin
            changing_next = 1'b1;
        end
        open_next = changing_next;
    end

    // Shift and apply on the rising edge
    always_ff @(posedge TCK or negedge reset_n) begin
        if (!reset_n) begin
            shift     <= '0;
            mode      <= NORMAL;
            pending   <= NORMAL;
            changing  <= 1'b0;
            CTL_INJ   <= 1'b0;
            CTL_CHOP  <= 1'b0;
            CTL_TOUT  <= 1'b0;
            CTL_TLOOP <= 1'b0;
        end else begin
            shift    <= shift_next[10:0];
            mode     <= mode_next;
            changing <= changing_next;
            if (changing_next) begin
                pending <= frame_mode;
            end

            CTL_INJ   <= !open_next && mode_next == GAIN;
            CTL_CHOP  <= !open_next && mode_next == GAIN && !CTL_CHOP;
            CTL_TOUT  <= !open_next && (mode_next == GAIN || mode_next == QUIET);
            CTL_TLOOP <= !open_next && mode_next == LOOP;
        end
    end

endmodule

// Vector ports for d_cosim, which takes the first node of a list as the top bit
module test_controller_cosim (
    input  logic [4:0] pins_in,
    output logic [3:0] pins_out
);

    test_controller controller (
        .TCK      (pins_in[4]),
        .TDI      (pins_in[3]),
        .TMODE    (pins_in[2]),
        .EN       (pins_in[1]),
        .READY    (pins_in[0]),
        .CTL_INJ  (pins_out[3]),
        .CTL_CHOP (pins_out[2]),
        .CTL_TOUT (pins_out[1]),
        .CTL_TLOOP(pins_out[0])
    );

endmodule
