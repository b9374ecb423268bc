// Production-test counter for the cross-conduction and diode detectors.
// Every rising edge of a flag steps a small gray counter clocked by the flag itself, and the
// PWM clock domain counts one event in any cycle in which that counter has moved.
// Both counts run over windows of 64 cycles and saturate at 64. Each window's frame (a start
// bit, the cross-conduction count and the diode count, MSB first) is shifted out on sdo during
// the next window, with frame high on the start bit.

`timescale 1ns / 1ps
`default_nettype none

module test_logic (
    input  wire logic clk,
    input  wire logic rst_n,
    input  wire logic xc_flag,
    input  wire logic dio_flag,
    output logic      sdo,
    output logic      frame
);

  localparam logic [6:0] CountLimit = 7'd64;

  logic       reset_n;
  logic [1:0] reset_sync;
  logic       xc_strobe;
  logic       dio_strobe;
  logic [5:0] cycle;
  logic       window_end;
  logic [6:0] xc_count;
  logic [6:0] dio_count;
  logic [6:0] xc_total;
  logic [6:0] dio_total;
  logic [14:0] shifter;
  logic       start_bit;

  // reset synchronizer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // flag capture
  flag_capture xc_capture (
      .clk    (clk),
      .reset_n(reset_n),
      .flag   (xc_flag),
      .strobe (xc_strobe)
  );

  flag_capture dio_capture (
      .clk    (clk),
      .reset_n(reset_n),
      .flag   (dio_flag),
      .strobe (dio_strobe)
  );

  // window counts
  assign window_end = (cycle == 6'd63);
  assign xc_total   = (xc_strobe && xc_count != CountLimit) ? xc_count + 7'd1 : xc_count;
  assign dio_total  = (dio_strobe && dio_count != CountLimit) ? dio_count + 7'd1 : dio_count;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      cycle     <= 6'd0;
      xc_count  <= 7'd0;
      dio_count <= 7'd0;
    end else begin
      cycle     <= cycle + 6'd1;
      xc_count  <= window_end ? 7'd0 : xc_total;
      dio_count <= window_end ? 7'd0 : dio_total;
    end

  // frame shifter
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      shifter   <= 15'd0;
      start_bit <= 1'b0;
    end else if (window_end) begin
      shifter   <= {1'b1, xc_total, dio_total};
      start_bit <= 1'b1;
    end else begin
      shifter   <= {shifter[13:0], 1'b0};
      start_bit <= 1'b0;
    end

  assign sdo   = shifter[14];
  assign frame = start_bit;

endmodule


module flag_capture (
    input  wire logic clk,
    input  wire logic reset_n,
    input  wire logic flag,
    output logic      strobe
);

  logic [1:0] phase;
  logic [1:0] phase_meta;
  logic [1:0] phase_sync;
  logic [1:0] phase_seen;

  // The flag clocks a two-bit Johnson counter (00 01 11 10), so each edge changes one bit and
  // the bits can be synchronized separately. A one-bit toggle would hide two edges that fall
  // into the same clock cycle.
  always_ff @(posedge flag or negedge reset_n)
    if (!reset_n) phase <= 2'b00;
    else          phase <= {phase[0], ~phase[1]};

  // synchronizer and change detect
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase_meta <= 2'b00;
      phase_sync <= 2'b00;
      phase_seen <= 2'b00;
    end else begin
      phase_meta <= phase;
      phase_sync <= phase_meta;
      phase_seen <= phase_sync;
    end

  assign strobe = (phase_sync != phase_seen);

endmodule

`default_nettype wire
