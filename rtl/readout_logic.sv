// Logic of the readout: the conversion controller and the frame sequencer.

`timescale 1ns / 1ps

module readout_logic (
    input  logic       done,
    input  logic       ahead,
    input  logic       vdd_ok,
    input  logic       first_s,
    input  logic       first_s_n,
    input  logic       first_r,
    input  logic       s4,
    input  logic       wrap,
    input  logic       parity,
    input  logic       clear_n,
    output logic [4:0] code,
    output logic       hold,
    output logic       sigma,
    output logic [4:0] n_sar,
    output logic [2:0] n_ds,
    output logic       s_ds,
    output logic       valid,
    output logic       watch_s,
    output logic       watch_r,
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
      .first_s(first_s),
      .first_s_n(first_s_n),
      .first_r(first_r),
      .s4(s4),
      .wrap(wrap),
      .parity(parity),
      .clear_n(clear_n),
      .vdd_ok(vdd_ok),
      .hold(hold),
      .sigma(sigma),
      .watch_s(watch_s),
      .watch_r(watch_r),
      .sensor_stopped(sensor_stopped),
      .reference_stopped(reference_stopped)
  );

endmodule
