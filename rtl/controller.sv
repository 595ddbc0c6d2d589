// Conversion controller of the capacitive sensor readout.
// Each rising edge of done ends a frame. Five SAR frames search the array code
// from the MSB down, keeping a trial bit when the sensor ring was not ahead, and
// the result is clamped to 30. Delta-sigma frames then run on code N or N+1 by
// the sign of the ring phase, and the last one publishes N, n and s with valid.

`timescale 1ns / 1ps

module controller #(
    parameter int DS_FRAMES = 4
) (
    input  logic       done,
    input  logic       ahead,
    input  logic       vdd_ok,
    output logic [4:0] code,
    output logic       hold,
    output logic       sigma,
    output logic [4:0] n_sar,
    output logic [2:0] n_ds,
    output logic       s_ds,
    output logic       valid
);

  localparam int LAST_SAR = 5;
  localparam int LAST_FRAME = LAST_SAR + DS_FRAMES;

  // Frame that is running: 0 is the start park, 1 to 5 SAR, then delta-sigma
  logic [3:0] frame;
  logic [4:0] trial;
  logic [4:0] n;
  logic [2:0] count;

  wire [4:0] decided = ahead ? (code & ~trial) : code;
  wire [4:0] clamped = (decided == 5'd31) ? 5'd30 : decided;

  always_ff @(posedge done or negedge vdd_ok) begin
    if (!vdd_ok) begin
      frame <= '0;
      trial <= '0;
      n     <= '0;
      count <= '0;
      code  <= 5'b11111;
      hold  <= 1'b0;
      sigma <= 1'b0;
      n_sar <= '0;
      n_ds  <= '0;
      s_ds  <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;

      if (frame == 4'd0 || frame == 4'(LAST_FRAME)) begin
        // Start of a conversion
        frame <= 4'd1;
        trial <= 5'b10000;
        code  <= 5'b10000;
        hold  <= 1'b0;
        sigma <= 1'b0;
        if (frame == 4'(LAST_FRAME)) begin
          n_sar <= n;
          n_ds  <= count;
          s_ds  <= !ahead;
          valid <= 1'b1;
        end
      end else if (frame < 4'(LAST_SAR)) begin
        // SAR decision, next trial bit
        frame <= frame + 4'd1;
        trial <= trial >> 1;
        code  <= decided | (trial >> 1);
      end else if (frame == 4'(LAST_SAR)) begin
        // Last SAR decision, first delta-sigma frame on N
        frame <= frame + 4'd1;
        n     <= clamped;
        count <= '0;
        code  <= clamped;
        hold  <= 1'b1;
        sigma <= 1'b1;
      end else begin
        // Delta-sigma decision. Hold falls a frame early, so that the
        // sequencer parks after the last one.
        frame <= frame + 4'd1;
        code  <= ahead ? n : n + 5'd1;
        count <= count + {2'b00, !ahead};
        if (frame == 4'(LAST_FRAME - 1)) hold <= 1'b0;
      end
    end
  end

endmodule
