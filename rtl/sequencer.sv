// Frame sequencer of the readout. Each ring stops itself at one of its counted
// edges: at its first edge after vdd_ok rises (the start park), at its 16th edge
// in a SAR frame, and after the last delta-sigma frame the reference at its wrap
// and the sensor at its next edge. The stops are read from the edge counter's
// bits, and the counter's kit cells park, clear and release both rings.
//
// The first bits of the counters reach this logic only through kit AND gates that
// watch_s and watch_r open while an edge is awaited. An event on every ring edge
// would cut ngspice's time step to the bridges' delay at each one.

`timescale 1ns / 1ps

module sequencer (
    input  logic first_s,
    input  logic first_s_n,
    input  logic first_r,
    input  logic s4,
    input  logic wrap,
    input  logic parity,
    input  logic clear_n,
    input  logic vdd_ok,
    input  logic hold,
    input  logic sigma,
    output logic watch_s,
    output logic watch_r,
    output logic sensor_stopped,
    output logic reference_stopped
);

  logic started;
  logic sar_stop_reference;
  logic wrap_stop;
  logic seen_high;
  logic seen_low;

  // Start park until the first restart clears the counters
  always_ff @(negedge clear_n or negedge vdd_ok) begin
    if (!vdd_ok) started <= 1'b0;
    else started <= 1'b1;
  end

  // Reference stop at the wrap of a SAR frame. It is clocked by the parity
  // flip-flop, which the wrap toggles exactly as it clocks ahead, so the done of
  // that park cannot reach the controller before ahead does.
  always_ff @(posedge parity or negedge clear_n) begin
    if (!clear_n) sar_stop_reference <= 1'b0;
    else sar_stop_reference <= !sigma;
  end

  // Reference stop at the last delta-sigma wrap, when hold has fallen. The
  // parity falls there, so this one takes the wrap itself; the sensor's later
  // stop ends that park.
  always_ff @(posedge wrap or negedge clear_n) begin
    if (!clear_n) wrap_stop <= 1'b0;
    else wrap_stop <= sigma && !hold;
  end

  // After the last wrap the sensor's first bit is watched on both levels. One of
  // them opens with the watch, and the other at the sensor's next edge.
  always_ff @(posedge first_s or negedge clear_n) begin
    if (!clear_n) seen_high <= 1'b0;
    else seen_high <= 1'b1;
  end

  always_ff @(posedge first_s_n or negedge clear_n) begin
    if (!clear_n) seen_low <= 1'b0;
    else seen_low <= 1'b1;
  end

  assign watch_s = !started || (sigma && wrap_stop);
  assign watch_r = !started;

  // A stop holds until the restart clears the counters, because sigma and hold
  // change at the done of a park, before the clear.
  wire start_stop = !started && first_s;
  wire sar_stop = started && !sigma && s4;
  wire sigma_stop = sigma && wrap_stop && seen_high && seen_low;
  wire stop = start_stop || sar_stop || sigma_stop;

  always_ff @(posedge stop or negedge clear_n) begin
    if (!clear_n) sensor_stopped <= 1'b0;
    else sensor_stopped <= 1'b1;
  end

  assign reference_stopped = (!started && first_r) || sar_stop_reference || wrap_stop;

endmodule
