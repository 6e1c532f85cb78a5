`timescale 1ns / 1ps

module tb_sar_control;

  localparam real VREF = 1.2;
  localparam real LSB = 2.0 * VREF / 1024.0;
  localparam real PERIOD = 31.25;

  logic clk = 1'b0;
  logic rst_n;
  logic outp = 1'b0;
  logic outn = 1'b1;
  logic sample, preset, clk_cmp, valid;
  logic [17:0] ctl_p, ctl_n;
  logic [9:0] code;

  sar_control dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ideal charge-sharing array, no parasitic
  real weight [9] = '{0.5, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0};
  real vin_p, vin_n, top_p, top_n;
  real held_p [9];
  real held_n [9];
  int failures = 0;
  int decisions = 0;
  int moves_up = 0;
  int checked = 0;

  function automatic real level(input logic [1:0] control);
    case (control)
      2'b10: return VREF;
      2'b00: return VREF / 2.0;
      2'b01: return 0.0;
      default: return -1.0;
    endcase
  endfunction

  function automatic real plate(input logic [17:0] control, input int index);
    return level(control[2*index+1 -: 2]);
  endfunction

  function automatic real top(input bit side_p);
    real shift = 0.0;
    for (int i = 0; i < 9; i++)
      shift += side_p ? weight[i] * (plate(ctl_p, i) - held_p[i]) : weight[i] * (plate(ctl_n, i) - held_n[i]);
    return (side_p ? vin_p : vin_n) + shift / 128.0;
  endfunction

  always @(negedge sample) begin
    for (int i = 0; i < 9; i++) begin
      held_p[i] = plate(ctl_p, i);
      held_n[i] = plate(ctl_n, i);
    end
    decisions = 0;
  end

  always @(posedge clk_cmp) begin
    top_p = top(1'b1);
    top_n = top(1'b0);
    decisions++;
    #2;
    outp = top_p > top_n;
    outn = ~outp;
  end

  // energy drawn from VREF and VCM by one side's move, in units of Cu VREF^2
  function automatic real move_energy(input logic [17:0] previous, input logic [17:0] present);
    real top_step = 0.0;
    real drawn = 0.0;
    for (int i = 0; i < 9; i++) top_step += weight[i] * (plate(present, i) - plate(previous, i)) / 128.0;
    for (int i = 0; i < 9; i++)
      drawn += plate(present, i) * weight[i] * (plate(present, i) - plate(previous, i) - top_step);
    return drawn / (VREF * VREF);
  endfunction

  real energy = 0.0;
  real energy_sum = 0.0;

  // a plate may only move down, except the lower side's MSB once
  logic [17:0] last_p, last_n;
  always @(ctl_p or ctl_n) begin
    if (!sample && !preset) energy += move_energy(last_p, ctl_p) + move_energy(last_n, ctl_n);
    for (int i = 0; i < 9; i++) begin
      if (!sample && !preset) begin
        if (level(ctl_p[2*i+1 -: 2]) < 0.0 || level(ctl_n[2*i+1 -: 2]) < 0.0) begin
          $display("FAIL both switches of plate %0d on", i);
          failures++;
        end
        if (level(ctl_p[2*i+1 -: 2]) > level(last_p[2*i+1 -: 2])) moves_up++;
        if (level(ctl_n[2*i+1 -: 2]) > level(last_n[2*i+1 -: 2])) moves_up++;
      end
    end
    last_p = ctl_p;
    last_n = ctl_n;
  end

  function automatic int ideal_code(input real vin);
    int k = $floor(vin / LSB + 512.0);
    return (k < 0) ? 0 : (k > 1023) ? 1023 : k;
  endfunction

  function automatic int expected_decisions(input real vin);
    real magnitude = (vin < 0.0) ? -vin : vin;
    if (magnitude < VREF / 4.0) return 9;
    if (magnitude < 3.0 * VREF / 4.0) return 11;
    return 10;
  endfunction

  task automatic convert(input real vin);
    int expected;
    vin_p = VREF / 2.0 + vin / 2.0;
    vin_n = VREF / 2.0 - vin / 2.0;
    moves_up = 0;
    energy = 0.0;
    @(posedge valid);
    expected = ideal_code(vin);
    checked++;
    if (code !== 10'(expected)) begin
      $display("FAIL vin %0.6f V: code %0d, expected %0d", vin, code, expected);
      failures++;
    end
    if (decisions != expected_decisions(vin)) begin
      $display("FAIL vin %0.6f V: %0d decisions, expected %0d", vin, decisions, expected_decisions(vin));
      failures++;
    end
    if (moves_up > ((vin > VREF / 4.0 || vin < -VREF / 4.0) ? 1 : 0)) begin
      $display("FAIL vin %0.6f V: %0d upward plate moves", vin, moves_up);
      failures++;
    end
  endtask

  real edges [6] = '{VREF / 4.0, -VREF / 4.0, VREF / 2.0, -VREF / 2.0, 3.0 * VREF / 4.0, -3.0 * VREF / 4.0};
  int unknown = 0;
  int seed = 7;

  initial begin
    rst_n = 1'b0;
    vin_p = VREF / 2.0;
    vin_n = VREF / 2.0;
    #1;
    // reset test: every output known while reset is held
    if ($isunknown({sample, preset, clk_cmp, ctl_p, ctl_n, code, valid})) unknown++;
    #(3 * PERIOD);
    if ($isunknown({sample, preset, clk_cmp, ctl_p, ctl_n, code, valid})) unknown++;
    rst_n = 1'b1;
    @(negedge clk);

    // every code centre
    for (int k = 0; k < 1024; k++) begin
      convert((k - 511.5) * LSB);
      energy_sum += energy;
    end

    $display("average_switching_energy_cu_vref2 = %0.4f", energy_sum / 1024.0);

    // thresholds of the search, just either side
    foreach (edges[i]) begin
      convert(edges[i] + 0.3 * LSB);
      convert(edges[i] - 0.3 * LSB);
    end

    // random inputs, fixed seed
    for (int n = 0; n < 500; n++) convert((($urandom(seed) % 2000000) / 1000000.0 - 1.0) * 0.999 * VREF);

    $display("reset_unknown_outputs = %0d", unknown);
    $display("conversions_checked = %0d", checked);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2500 * 16 * PERIOD);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
