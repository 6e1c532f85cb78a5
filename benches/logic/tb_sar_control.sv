`timescale 1ns / 1ps

module tb_sar_control;

  localparam real PERIOD = 31.25;
  localparam int  CODES = 1024;

  logic clk = 1'b0;
  logic rst_n;
  logic outp, outn, parted, sample, preset, compare, clk_cmp, cancel_first, cancel_extra, valid;
  logic [17:0] ctl_p, ctl_n;
  logic [9:0] code;

  sar_control dut (.*);
  sar_model model (.sample, .preset, .compare, .clk_cmp, .cancel_first, .cancel_extra, .ctl_p, .ctl_n, .outp, .outn, .parted);

  always #(PERIOD / 2) clk = ~clk;

  string params = "model/ideal.params";
  real vref, lsb;
  int failures = 0;
  int checked = 0;
  int decisions = 0;
  int moves_up = 0;
  integer seed = 7;

  always @(negedge sample) decisions = 0;
  always @(posedge clk_cmp) decisions++;

  // a plate may only move down, except the lower side's MSB once
  logic [17:0] last_p, last_n;

  function automatic int rank(input logic [1:0] control);
    case (control)
      2'b10: return 2;
      2'b00: return 1;
      2'b01: return 0;
      default: return -1;
    endcase
  endfunction

  // plates return only once compare has fallen and the comparator has parted
  int returns = 0;

  always @(ctl_p or ctl_n) begin
    if (preset && (ctl_p !== last_p || ctl_n !== last_n)) begin
      returns++;
      if (compare !== 1'b0 || parted !== 1'b1) begin
        $display("FAIL plates returned at %0.3f ns with compare %b and parted %b", $realtime, compare, parted);
        failures++;
      end
    end
    if (!sample && !preset) begin
      for (int i = 0; i < 9; i++) begin
        if (rank(ctl_p[2*i+1 -: 2]) < 0 || rank(ctl_n[2*i+1 -: 2]) < 0) begin
          $display("FAIL both switches of plate %0d on", i);
          failures++;
        end
        if (rank(ctl_p[2*i+1 -: 2]) > rank(last_p[2*i+1 -: 2])) moves_up++;
        if (rank(ctl_n[2*i+1 -: 2]) > rank(last_n[2*i+1 -: 2])) moves_up++;
      end
    end
    last_p = ctl_p;
    last_n = ctl_n;
  end

  function automatic int ideal_code(input real vin);
    int k = $floor(vin / lsb + 512.0);
    return (k < 0) ? 0 : (k > CODES - 1) ? CODES - 1 : k;
  endfunction

  function automatic int expected_decisions(input real vin);
    real magnitude = (vin < 0.0) ? -vin : vin;
    if (magnitude < vref / 4.0) return 9;
    if (magnitude < 3.0 * vref / 4.0) return 11;
    return 10;
  endfunction

  // the input is set before the sampling window of the next conversion
  task automatic convert(input real vin);
    int expected;
    model.drive_dc(vin);
    model.energy = 0.0;
    moves_up = 0;
    @(posedge valid);
    #1;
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
    if (moves_up > ((vin > vref / 4.0 || vin < -vref / 4.0) ? 1 : 0)) begin
      $display("FAIL vin %0.6f V: %0d upward plate moves", vin, moves_up);
      failures++;
    end
  endtask

  real energy_sum = 0.0;
  int paths [12];

  initial begin
    void'($value$plusargs("params=%s", params));
    rst_n = 1'b0;
    model.read_params(params);
    model.noise_on = 1'b0;
    vref = model.vref;
    lsb = 2.0 * vref / CODES;
    model.drive_dc(-511.5 * lsb);
    #(2 * PERIOD);
    @(negedge clk);
    model.settle();
    rst_n = 1'b1;

    // every code centre
    for (int k = 0; k < CODES; k++) begin
      convert((k - 511.5) * lsb);
      energy_sum += model.energy;
      paths[decisions]++;
    end
    $display("average_switching_energy_cu_vref2 = %0.4f", energy_sum / CODES);
    for (int n = 9; n <= 11; n++) $display("centres_with_%0d_decisions = %0d", n, paths[n]);
    if (paths[9] + paths[10] + paths[11] != CODES || paths[9] == 0 || paths[10] == 0 || paths[11] == 0) begin
      $display("FAIL the code centres do not take all three search paths");
      failures++;
    end

    // every threshold of the search, just either side
    for (int k = 1; k < CODES; k++) begin
      convert((k - 512 - 0.05) * lsb);
      convert((k - 512 + 0.05) * lsb);
    end

    // random inputs over the full scale, fixed seed
    void'($urandom(seed));
    repeat (500) convert((($urandom() % 2000000) / 1000000.0 - 1.0) * 0.999 * vref);

    // a reset in the middle of a search, after each number of decisions, then one conversion
    for (int n = 1; n <= 10; n++) begin
      model.drive_dc(((n % 2) ? 0.6 : -0.6) * vref);
      @(negedge sample);
      repeat (n) @(posedge clk_cmp);
      #(PERIOD / 8);
      rst_n = 1'b0;
      #(2 * PERIOD);
      @(negedge clk);
      #(PERIOD / 4);
      rst_n = 1'b1;
      convert((37 * n - 300.5) * lsb);
    end

    if (model.errors != 0) begin
      $display("FAIL %0d errors in the model", model.errors);
      failures++;
    end
    $display("conversions_checked = %0d", checked);
    $display("plate_returns_checked = %0d", returns);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(4000 * 16 * PERIOD);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
