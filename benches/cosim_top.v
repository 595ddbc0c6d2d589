// Controller as the top level of the d_cosim instance
`timescale 1ns / 1ps

module cosim_top (
    input  wire       done,
    input  wire       ahead,
    input  wire       vdd_ok,
    output wire [4:0] code,
    output wire       hold,
    output wire       sigma,
    output wire [4:0] n_sar,
    output wire [2:0] n_ds,
    output wire       s_ds,
    output wire       valid
);

  // Power-up reset
  // Icarus sets the inputs at time zero without an edge, so the core would never see
  // vdd_ok fall. A pulse at 1 ps stands in for the reset that the rail's rise gives.
  logic [1:0] power_up = 2'd0;
  wire        reset_n = (power_up == 2'd1) ? 1'b0 : (power_up == 2'd0) ? 1'b1 : vdd_ok;

  initial begin
    #0.001 power_up = 2'd1;
    #0.001 power_up = 2'd2;
  end

  controller #(.DS_FRAMES(4)) core (
      .done  (done),
      .ahead (ahead),
      .vdd_ok(reset_n),
      .code  (code),
      .hold  (hold),
      .sigma (sigma),
      .n_sar (n_sar),
      .n_ds  (n_ds),
      .s_ds  (s_ds),
      .valid (valid)
  );

endmodule
