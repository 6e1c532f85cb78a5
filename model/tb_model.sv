`timescale 1ns / 1ps

module tb_model;

  localparam real PERIOD = 31.25;
  localparam real CONVERSION = 16 * PERIOD;
  localparam int  CODES = 1024;

  logic clk = 1'b0;
  logic rst_n;
  logic outp, outn, parted, sample, preset, compare, clk_cmp, cancel_first, cancel_extra, valid;
  logic [17:0] ctl_p, ctl_n;
  logic [9:0] code;

  sar_control control (.*);
  sar_model model (.sample, .preset, .compare, .clk_cmp, .cancel_first, .cancel_extra, .ctl_p, .ctl_n, .outp, .outn, .parted);

  always #(PERIOD / 2) clk = ~clk;

  string params, mode, out_path, inputs_path, trace_path;
  integer seed = 1;
  integer draw_seed;
  int noise = 1;
  int mismatch = 0;
  int arrays = 500;
  int samples = 4096;
  int cycles = 2039;
  real amplitude_dbfs = -0.5;
  real unit_sigma_pct = -1.0;
  real source_ohm = 0.0;
  int out_file;
  real energy_sum = 0.0;
  int conversions = 0;

  function automatic void stop(input string message);
    $display("tb_model: %s", message);
    $fatal(1);
  endfunction

  function automatic real lsb();
    return 2.0 * model.vref / CODES;
  endfunction

  // one conversion: input set before its sampling window, code read when valid rises
  task automatic convert(input real differential, output int result);
    model.drive_dc(differential);
    model.energy = 0.0;
    @(posedge valid);
    #1;
    if ($isunknown(code)) stop("unknown code");
    result = code;
    energy_sum += model.energy;
    conversions++;
  endtask

  // text trace of the first conversions: top plates and VCM every 0.5 ns
  int trace;
  int traced = 3;

  initial begin
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) stop($sformatf("cannot write %s", trace_path));
      void'($value$plusargs("traced=%d", traced));
      $fdisplay(trace, "time_ns sample clk_cmp top_p top_n vcm");
      wait (rst_n);
      repeat (int'(traced * CONVERSION / 0.5)) begin
        $fdisplay(trace, "%0.2f %0d %0d %0.6f %0.6f %0.6f", $realtime, sample, clk_cmp,
                  sample ? model.input_at(0, $realtime) : model.top[0],
                  sample ? model.input_at(1, $realtime) : model.top[1], model.vcm_now());
        #0.5;
      end
      $fclose(trace);
    end
  end

  initial begin
    if (!$value$plusargs("params=%s", params)) stop("+params=FILE is needed");
    if (!$value$plusargs("mode=%s", mode)) stop("+mode=dc|sine|inl is needed");
    if (!$value$plusargs("out=%s", out_path)) stop("+out=FILE is needed");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("noise=%d", noise));
    void'($value$plusargs("mismatch=%d", mismatch));
    void'($value$plusargs("arrays=%d", arrays));
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("amplitude_dbfs=%f", amplitude_dbfs));
    void'($value$plusargs("unit_sigma_pct=%f", unit_sigma_pct));
    void'($value$plusargs("source_ohm=%f", source_ohm));

    rst_n = 1'b0;
    model.read_params(params);
    if (unit_sigma_pct < 0.0) unit_sigma_pct = model.unit_sigma_pct;
    model.noise_on = (noise != 0);
    model.source_ohm = source_ohm;
    draw_seed = seed;
    void'($urandom(draw_seed));
    if (mismatch != 0) model.draw_array(unit_sigma_pct);

    if (mode == "dc") run_dc();
    else if (mode == "sine") run_sine();
    else if (mode == "inl") run_inl();
    else stop($sformatf("unknown mode '%s'", mode));

    if (model.errors != 0) stop($sformatf("%0d model errors", model.errors));
    $display("conversions = %0d", conversions);
    $display("average_switching_energy_cu_vref2 = %0.5f", energy_sum / conversions);
    $finish;
  end

  // differential inputs from a file, one a line, codes out in the same order
  real inputs [$];

  task automatic run_dc();
    int file, count, result;
    string line, word, extra;
    if (!$value$plusargs("inputs=%s", inputs_path)) stop("+inputs=FILE is needed in dc mode");
    file = $fopen(inputs_path, "r");
    if (file == 0) stop($sformatf("cannot open %s", inputs_path));
    while ($fgets(line, file) != 0) begin
      word = "";
      count = $sscanf(line, "%s %s", word, extra);
      if (count <= 0 || word == "") continue;
      if (count > 1 || !model.is_number(word)) stop($sformatf("not an input voltage: %s", line));
      inputs.push_back(word.atoreal());
    end
    $fclose(file);
    if (inputs.size() == 0) stop($sformatf("no inputs in %s", inputs_path));

    out_file = open_out();
    model.drive_dc(inputs[0]);
    release_reset();
    for (int n = 0; n < inputs.size(); n++) begin
      convert(inputs[n], result);
      $fdisplay(out_file, "%0d", result);
    end
    $fclose(out_file);
  endtask

  // Coherent sine: the samples are exactly one conversion apart, so cycles over samples
  // sets the frequency as a fraction of 2 MS/s.
  task automatic run_sine();
    real amplitude = 10.0 ** (amplitude_dbfs / 20.0) * model.vref;
    if (samples < 64 || cycles <= 0 || 2 * cycles >= samples) stop("sine needs 64 samples or more and cycles under half of them");
    out_file = open_out();
    model.drive_sine(amplitude, cycles * 1e9 / (samples * CONVERSION), 0.3);
    release_reset();
    repeat (samples) begin
      model.energy = 0.0;
      @(posedge valid);
      #1;
      if ($isunknown(code)) stop("unknown code");
      $fdisplay(out_file, "%0d", code);
      energy_sum += model.energy;
      conversions++;
    end
    $fclose(out_file);
  endtask

  // transitions of every drawn array, one line each, in LSB from mid-scale
  task automatic run_inl();
    int result;
    model.noise_on = 1'b0;
    model.steered = 1'b1;
    out_file = open_out();
    model.drive_dc(-511.5 * lsb());
    release_reset();
    for (int k = 0; k < CODES; k++) begin
      model.record = k;
      convert((k - 511.5) * lsb(), result);
      if (result != k) stop($sformatf("steered conversion of code %0d gave %0d", k, result));
    end
    for (int k = 1; k < CODES; k++)
      if (!model.kept[k]) stop($sformatf("no transition kept for code %0d", k));
    model.steered = 1'b0;
    model.record = -1;

    for (int a = 0; a < arrays; a++) begin
      string line = "";
      draw_seed = seed + a;
      void'($urandom(draw_seed));
      model.draw_array(unit_sigma_pct);
      for (int k = 1; k < CODES; k++) line = {line, $sformatf(" %0.5f", model.transition(k) / lsb())};
      $fdisplay(out_file, "%s", line.substr(1, line.len() - 1));
    end
    $fclose(out_file);
  endtask

  function automatic int open_out();
    int file = $fopen(out_path, "w");
    if (file == 0) stop($sformatf("cannot write %s", out_path));
    return file;
  endfunction

  task automatic release_reset();
    #(2 * PERIOD);
    @(negedge clk);
    model.settle();
    rst_n = 1'b1;
  endtask

endmodule
