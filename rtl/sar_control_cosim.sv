`timescale 1ns / 1ps

// The Icarus shim of d_cosim reads only the first 32 bits of a port, so the outputs
// are split into ports of at most 32 bits. ngspice lists each port most significant bit first.
module sar_control_cosim (
    input  logic [4:0]  digital_in,
    output logic [23:0] control_out,
    output logic [17:0] dac_n_out,
    output logic [10:0] code_out
);

  sar_control control (
      .clk         (digital_in[4]),
      .rst_n       (digital_in[3]),
      .outp        (digital_in[2]),
      .outn        (digital_in[1]),
      .parted      (digital_in[0]),
      .sample      (control_out[23]),
      .preset      (control_out[22]),
      .compare     (control_out[21]),
      .clk_cmp     (control_out[20]),
      .cancel_first(control_out[19]),
      .cancel_extra(control_out[18]),
      .ctl_p       (control_out[17:0]),
      .ctl_n       (dac_n_out),
      .code        (code_out[10:1]),
      .valid       (code_out[0])
  );

endmodule
