// Frame sequencer of the readout. Each ring stops itself at one of its counted
// edges: at its first edge after vdd_ok rises (the start park), at its 16th edge
// in a SAR frame, and after the last delta-sigma frame the reference at its wrap
// and the sensor at its next edge. The stops are read from the edge counter's
// bits, so no flip-flop here is clocked by a ring; the counter's kit cells park,
// clear and release both rings.

`timescale 1ns / 1ps

module sequencer (
    input  logic s0,
    input  logic s4,
    input  logic r0,
    input  logic wrap,
    input  logic clear_n,
    input  logic vdd_ok,
    input  logic hold,
    input  logic sigma,
    output logic sensor_stopped,
    output logic reference_stopped
);

  logic started;
  logic wrap_stop;
  logic s0_at_wrap;

  // Start park until the first restart clears the counters
  always_ff @(negedge clear_n or negedge vdd_ok) begin
    if (!vdd_ok) started <= 1'b0;
    else started <= 1'b1;
  end

  // Reference stop at a wrap unless the frame is held
  always_ff @(posedge wrap or negedge clear_n) begin
    if (!clear_n) begin
      wrap_stop  <= 1'b0;
      s0_at_wrap <= 1'b0;
    end else begin
      wrap_stop  <= !hold;
      s0_at_wrap <= s0;
    end
  end

  // A stop holds until the restart clears the counters, because sigma and hold
  // change at the done of a park, before the clear.
  wire start_stop = !started && s0;
  wire sar_stop = started && !sigma && s4;
  wire sigma_stop = sigma && wrap_stop && (s0 != s0_at_wrap);
  wire stop = start_stop || sar_stop || sigma_stop;

  always_ff @(posedge stop or negedge clear_n) begin
    if (!clear_n) sensor_stopped <= 1'b0;
    else sensor_stopped <= 1'b1;
  end

  assign reference_stopped = (!started && r0) || wrap_stop;

endmodule
