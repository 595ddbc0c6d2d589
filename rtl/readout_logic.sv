// Logic of the readout: the conversion controller and the frame sequencer.

`timescale 1ns / 1ps

module readout_logic (
    input  logic       done,
    input  logic       ahead,
    input  logic       vdd_ok,
    input  logic       s0,
    input  logic       s4,
    input  logic       r0,
    input  logic       wrap,
    input  logic       clear_n,
    output logic [4:0] code,
    output logic       hold,
    output logic       sigma,
    output logic [4:0] n_sar,
    output logic [2:0] n_ds,
    output logic       s_ds,
    output logic       valid,
    output logic       sensor_stopped,
    output logic       reference_stopped
);

  controller controller (
      .done(done),
      .ahead(ahead),
      .vdd_ok(vdd_ok),
      .code(code),
      .hold(hold),
      .sigma(sigma),
      .n_sar(n_sar),
      .n_ds(n_ds),
      .s_ds(s_ds),
      .valid(valid)
  );

  sequencer sequencer (
      .s0(s0),
      .s4(s4),
      .r0(r0),
      .wrap(wrap),
      .clear_n(clear_n),
      .vdd_ok(vdd_ok),
      .hold(hold),
      .sigma(sigma),
      .sensor_stopped(sensor_stopped),
      .reference_stopped(reference_stopped)
  );

endmodule
