`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 31.25;

  // plate levels, {ctl_vref, ctl_gnd}
  localparam logic [1:0] VREF = 2'b10;
  localparam logic [1:0] GND  = 2'b01;

  logic clk = 1'b0;
  logic rst_n;
  logic outp = 1'b0;
  logic outn = 1'b1;
  logic sample, preset, compare, clk_cmp, cancel_first, cancel_extra, valid;
  logic [17:0] ctl_p, ctl_n;
  logic [9:0] code;

  sar_control dut (.*);

  // the comparator reports that it has parted 2 ns after compare falls
  logic parted;
  assign #2 parted = ~compare;

  always #(PERIOD / 2) clk = ~clk;

  // comparator: a random decision 2 ns after each strobe, held by its latch while the strobe is low
  int seed = 3;
  always @(posedge clk_cmp) begin
    #2;
    outp = 1'($urandom(seed));
    outn = ~outp;
  end

  int conversions = 0;
  always @(posedge valid) conversions++;

  // plate 8 on GND, every other plate on VREF
  logic [17:0] sampling_levels;
  initial
    for (int i = 0; i < 9; i++) sampling_levels[2*i+1 -: 2] = (i == 8) ? GND : VREF;

  int checks = 0;
  int failures = 0;

  // Icarus 13 gives wrong answers for $isunknown of a concatenation, so each output is asked alone
  function automatic bit unknown_output();
    return $isunknown(sample) || $isunknown(preset) || $isunknown(compare) || $isunknown(clk_cmp) ||
           $isunknown(cancel_first) || $isunknown(cancel_extra) || $isunknown(ctl_p) ||
           $isunknown(ctl_n) || $isunknown(code) || $isunknown(valid);
  endfunction

  task automatic check(input string when);
    checks++;
    if (unknown_output()) begin
      $display("FAIL %s at %0.3f ns: sample %b preset %b compare %b clk_cmp %b cancel %b%b ctl_p %b ctl_n %b code %b valid %b",
               when, $realtime, sample, preset, compare, clk_cmp, cancel_first, cancel_extra, ctl_p, ctl_n, code, valid);
      failures++;
    end else if (rst_n === 1'b0 && parted === 1'b1 &&
                 !(sample === 1'b1 && preset === 1'b1 && compare === 1'b0 && clk_cmp === 1'b0 &&
                   cancel_first === 1'b0 && cancel_extra === 1'b0 && valid === 1'b0 &&
                   ctl_p === sampling_levels && ctl_n === sampling_levels)) begin
      $display("FAIL %s at %0.3f ns: not in the sampling state under reset (sample %b preset %b clk_cmp %b valid %b ctl_p %h ctl_n %h)",
               when, $realtime, sample, preset, clk_cmp, valid, ctl_p, ctl_n);
      failures++;
    end
  endtask

  // compare falls at once, and the plates wait for the comparator to part
  logic [17:0] plates_p, plates_n;

  task automatic check_parting(input string when);
    checks++;
    if (compare !== 1'b0 || clk_cmp !== 1'b0 || ctl_p !== plates_p || ctl_n !== plates_n) begin
      $display("FAIL %s at %0.3f ns: compare %b clk_cmp %b, plates moved %b before the comparator parted",
               when, $realtime, compare, clk_cmp, (ctl_p !== plates_p || ctl_n !== plates_n));
      failures++;
    end
  endtask

  // every clock edge, once the registers have taken it
  always @(clk) begin
    #0.01;
    check(clk ? "rising edge" : "falling edge");
  end

  task automatic wait_for_conversions(input int count);
    int target = conversions + count;
    fork
      wait (conversions >= target);
      begin
        #((count * 16 + 4) * PERIOD);
        $display("FAIL %0d conversions did not finish by %0.3f ns", count, $realtime);
        failures++;
      end
    join_any
    disable fork;
  endtask

  initial begin
    // Reset is asserted 1 ns in, so that the asynchronous reset sees a falling edge whatever
    // order Icarus starts its processes in at time zero. The first clock edge is at 15.6 ns.
    #1;
    rst_n = 1'b0;
    #3;
    check("reset asserted");
    #(3 * PERIOD);

    // released while clk is low, away from both edges
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    wait_for_conversions(3);

    // reset in the middle of the search, while the strobe is high
    @(negedge sample);
    repeat (4) @(posedge clk_cmp);
    #(PERIOD / 8);
    plates_p = ctl_p;
    plates_n = ctl_n;
    rst_n = 1'b0;
    #1;
    check_parting("reset asserted during a conversion");
    #2;
    check("reset asserted during a conversion");
    #(2 * PERIOD);
    @(negedge clk);
    #(PERIOD / 4);
    rst_n = 1'b1;
    wait_for_conversions(1);

    $display("reset_checks = %0d", checks);
    $display("reset_unknown_outputs = %0d", failures);
    $finish;
  end

endmodule
