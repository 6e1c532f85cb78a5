`timescale 1ns / 1ps

module sar_model (
    input  logic        sample,
    input  logic        preset,
    input  logic        compare,
    input  logic        clk_cmp,
    input  logic        cancel_first,
    input  logic        cancel_extra,
    input  logic [17:0] ctl_p,
    input  logic [17:0] ctl_n,
    output logic        outp,
    output logic        outn,
    output logic        parted
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real TWO_PI = 6.283185307179586;
  localparam int  CODES = 1024;
  localparam int  TABLE = 32;

  // parameter file, capacitances in fF
  real temperature_c, vref, vcm_settled, unit_sigma_pct;
  real plate_nominal [2][9];
  real middle_bottom_nominal [2][2];
  real middle_ground [2][2];
  int  units [2][9];
  real top_ground [2];
  real comparator_ff [2];
  real hold_charge_fc [2];
  real hold_charge_ff [2];
  real cancel_rise_fc, cancel_fall_fc;
  real bus [2][9][9];
  real bus_ground [2][9];
  real ron_volts [TABLE];
  real ron_ohms [TABLE];
  int  ron_count;
  real offset_cm [TABLE];
  real offset_mv [TABLE];
  int  offset_count;
  real noise_mv;
  real decap_pf;
  real recovery_ns [TABLE];
  real recovery_fraction [TABLE];
  int  recovery_count;

  // run settings, set by the harness
  bit  noise_on = 1'b1;
  real source_ohm = 0.0;
  bit  steered = 1'b0;
  int  record = -1;
  int  errors = 0;

  // array as drawn
  real plate [2][9];
  real middle_bottom [2][2];
  real unit_ff;

  // middle nodes eliminated: T Ctot = v (Ctot - Cc) + sum w (B - Bs) + Cc VCM
  real weight [2][9];
  real total [2];
  real input_gain [2];

  // input source
  bit  sine_on = 1'b0;
  real dc_now = 0.0;
  real dc_before = 0.0;
  realtime dc_changed = 0.0;
  real sine_amplitude, sine_frequency_ghz, sine_phase;

  // state of a conversion
  real sampled [2];
  real vcm_sampled;
  real held [2][9];
  real step [2][9];
  logic [17:0] previous [2];
  real top [2];
  real held_charge [9];
  real moved [9];
  realtime track_start;
  real decided;
  real energy = 0.0;
  real vcm_part [TABLE];
  realtime vcm_time;

  // transitions kept for the linearity run
  real kept_step [CODES][2][9];
  real kept_vcm_sampled [CODES];
  bit  kept [CODES];

  function automatic void fail(input string message);
    $display("model: %s", message);
    $fatal(1);
  endfunction

  // parameter file reader

  function automatic bit is_number(input string text);
    int i = 0;
    int digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") i++;
    while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      digits = 0;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      while (i < text.len() && text[i] >= "0" && text[i] <= "9") begin i++; digits++; end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic real number(input string text, input string line);
    if (!is_number(text)) fail($sformatf("'%s' is not a number in: %s", text, line));
    return text.atoreal();
  endfunction

  function automatic int index(input string text, input int low, input int high, input string line);
    int value;
    if (!is_number(text) || text.atoreal() != $floor(text.atoreal())) fail($sformatf("'%s' is not a whole number in: %s", text, line));
    value = int'(text.atoreal());
    if (value < low || value > high) fail($sformatf("%0d is outside %0d to %0d in: %s", value, low, high, line));
    return value;
  endfunction

  function automatic int side_of(input string text, input string line);
    if (text == "p") return 0;
    if (text == "n") return 1;
    fail($sformatf("side '%s' is neither p nor n in: %s", text, line));
    return 0;
  endfunction

  function automatic real positive(input real value, input string line);
    if (value <= 0.0) fail($sformatf("value must be above zero in: %s", line));
    return value;
  endfunction

  function automatic real not_negative(input real value, input string line);
    if (value < 0.0) fail($sformatf("value must not be negative in: %s", line));
    return value;
  endfunction

  // table rows must rise in their first column
  function automatic void rising(input real previous, input real present, input int count, input string line);
    if (count > 0 && present <= previous) fail($sformatf("table out of order at: %s", line));
    if (count >= TABLE) fail($sformatf("more than %0d rows at: %s", TABLE, line));
  endfunction

  string seen [$];
  string scalars [9] = '{"temperature_c", "vref_v", "vcm_v", "unit_sigma_pct", "comparator_noise_mv",
                         "vcm_decap_pf", "switch_ron_ohm", "comparator_offset_mv", "vcm_recovery_ns"};
  string sided [2] = '{"top_ground_ff", "join_ff"};
  string sides [2] = '{"p", "n"};

  function automatic bit was_seen(input string item);
    foreach (seen[k]) if (seen[k] == item) return 1;
    return 0;
  endfunction

  // scalar items and per-side rows once each, table rows any number of times
  function automatic void mark(input string item, input bit once);
    if (once && was_seen(item)) fail($sformatf("%s is given twice", item));
    if (!was_seen(item)) seen.push_back(item);
  endfunction

  function automatic void require(input string item, input string path);
    if (!was_seen(item)) fail($sformatf("%s is missing from %s", item, path));
  endfunction

  task automatic read_params(input string path);
    int file, count, side, at, other;
    string line, name;
    string field [5];
    string f0, f1, f2, f3, f4;
    real sum;

    file = $fopen(path, "r");
    if (file == 0) fail($sformatf("cannot open parameter file %s", path));
    seen.delete();
    ron_count = 0;
    offset_count = 0;
    recovery_count = 0;

    while ($fgets(line, file) != 0) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#" || line[i] == "\n" || line[i] == 8'd13) begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      name = "";
      count = $sscanf(line, "%s %s %s %s %s %s", name, f0, f1, f2, f3, f4);
      if (count <= 0 || name == "") continue;
      count--;
      field = '{f0, f1, f2, f3, f4};

      if (name == "temperature_c" || name == "vref_v" || name == "vcm_v" || name == "unit_sigma_pct"
        || name == "comparator_noise_mv" || name == "vcm_decap_pf") begin
        if (count != 1) fail($sformatf("%s takes one value: %s", name, line));
        mark(name, 1);
        if (name == "temperature_c")       temperature_c = number(field[0], line);
        if (name == "vref_v")              vref = positive(number(field[0], line), line);
        if (name == "vcm_v")               vcm_settled = positive(number(field[0], line), line);
        if (name == "unit_sigma_pct")      unit_sigma_pct = not_negative(number(field[0], line), line);
        if (name == "comparator_noise_mv") noise_mv = not_negative(number(field[0], line), line);
        if (name == "vcm_decap_pf")        decap_pf = positive(number(field[0], line), line);
        if (name == "temperature_c" && temperature_c <= -273.15) fail($sformatf("temperature below absolute zero: %s", line));
      end else if (name == "plate_ff") begin
        if (count != 3) fail($sformatf("plate_ff takes side, plate and value: %s", line));
        side = side_of(field[0], line);
        at = index(field[1], 0, 8, line);
        mark($sformatf("plate_ff %s %0d", field[0], at), 1);
        plate_nominal[side][at] = positive(number(field[2], line), line);
      end else if (name == "middle_ff") begin
        if (count != 4) fail($sformatf("middle_ff takes side, plate and two values: %s", line));
        side = side_of(field[0], line);
        at = index(field[1], 0, 1, line);
        mark($sformatf("middle_ff %s %0d", field[0], at), 1);
        middle_bottom_nominal[side][at] = positive(number(field[2], line), line);
        middle_ground[side][at] = not_negative(number(field[3], line), line);
      end else if (name == "units") begin
        if (count != 3) fail($sformatf("units takes side, plate and count: %s", line));
        side = side_of(field[0], line);
        at = index(field[1], 0, 8, line);
        mark($sformatf("units %s %0d", field[0], at), 1);
        units[side][at] = index(field[2], 1, 1024, line);
      end else if (name == "top_ground_ff" || name == "join_ff") begin
        if (count != 2) fail($sformatf("%s takes side and value: %s", name, line));
        side = side_of(field[0], line);
        mark($sformatf("%s %s", name, field[0]), 1);
        if (name == "top_ground_ff") top_ground[side] = not_negative(number(field[1], line), line);
        else                         comparator_ff[side] = not_negative(number(field[1], line), line);
      end else if (name == "hold_charge") begin
        if (count != 3) fail($sformatf("%s takes side, charge at 0 V and slope: %s", name, line));
        side = side_of(field[0], line);
        mark($sformatf("%s %s", name, field[0]), 1);
        hold_charge_fc[side] = number(field[1], line);
        hold_charge_ff[side] = number(field[2], line);
      end else if (name == "cancel_charge_fc") begin
        if (count != 2) fail($sformatf("cancel_charge_fc takes the charges at rise and fall: %s", line));
        mark(name, 1);
        cancel_rise_fc = number(field[0], line);
        cancel_fall_fc = number(field[1], line);
      end else if (name == "bus_ff") begin
        if (count != 4) fail($sformatf("bus_ff takes side, two plates and value: %s", line));
        side = side_of(field[0], line);
        at = index(field[1], 0, 8, line);
        other = index(field[2], 0, 8, line);
        if (other >= at) fail($sformatf("bus_ff names the higher plate first: %s", line));
        mark($sformatf("bus_ff %s %0d %0d", field[0], at, other), 1);
        bus[side][at][other] = not_negative(number(field[3], line), line);
        bus[side][other][at] = bus[side][at][other];
      end else if (name == "bus_ground_ff") begin
        if (count != 3) fail($sformatf("bus_ground_ff takes side, plate and value: %s", line));
        side = side_of(field[0], line);
        at = index(field[1], 0, 8, line);
        mark($sformatf("bus_ground_ff %s %0d", field[0], at), 1);
        bus_ground[side][at] = not_negative(number(field[2], line), line);
      end else if (name == "switch_ron_ohm") begin
        if (count != 2) fail($sformatf("switch_ron_ohm takes voltage and resistance: %s", line));
        ron_volts[ron_count] = number(field[0], line);
        rising(ron_count > 0 ? ron_volts[ron_count - 1] : 0.0, ron_volts[ron_count], ron_count, line);
        ron_ohms[ron_count] = not_negative(number(field[1], line), line);
        ron_count++;
        mark(name, 0);
      end else if (name == "comparator_offset_mv") begin
        if (count != 2) fail($sformatf("comparator_offset_mv takes common mode and offset: %s", line));
        offset_cm[offset_count] = number(field[0], line);
        rising(offset_count > 0 ? offset_cm[offset_count - 1] : 0.0, offset_cm[offset_count], offset_count, line);
        offset_mv[offset_count] = number(field[1], line);
        offset_count++;
        mark(name, 0);
      end else if (name == "vcm_recovery_ns") begin
        if (count != 2) fail($sformatf("vcm_recovery_ns takes time constant and fraction: %s", line));
        if (recovery_count >= TABLE) fail($sformatf("more than %0d rows at: %s", TABLE, line));
        recovery_ns[recovery_count] = positive(number(field[0], line), line);
        recovery_fraction[recovery_count] = number(field[1], line);
        recovery_count++;
        mark(name, 0);
      end else begin
        fail($sformatf("unknown item '%s' in %s", name, path));
      end
    end
    $fclose(file);

    // every item, both sides
    foreach (scalars[k]) require(scalars[k], path);
    require("cancel_charge_fc", path);
    for (int i = 0; i < 9; i++) begin
      require($sformatf("units p %0d", i), path);
      require($sformatf("units n %0d", i), path);
      require($sformatf("plate_ff p %0d", i), path);
      require($sformatf("plate_ff n %0d", i), path);
      if (i < 2) begin
        require($sformatf("middle_ff p %0d", i), path);
        require($sformatf("middle_ff n %0d", i), path);
      end
    end
    foreach (sided[k]) begin
      require({sided[k], " p"}, path);
      require({sided[k], " n"}, path);
    end
    foreach (sides[k]) begin
      require({"hold_charge ", sides[k]}, path);
      for (int i = 0; i < 9; i++) begin
        require($sformatf("bus_ground_ff %s %0d", sides[k], i), path);
        for (int j = 0; j < i; j++) require($sformatf("bus_ff %s %0d %0d", sides[k], i, j), path);
      end
    end

    sum = 0.0;
    for (int k = 0; k < recovery_count; k++) sum += recovery_fraction[k];
    if (sum < 0.999 || sum > 1.001) fail($sformatf("vcm_recovery_ns fractions sum to %g, not 1", sum));

    // unit from the binary plates of both sides
    unit_ff = 0.0;
    count = 0;
    for (int i = 2; i < 9; i++) begin
      unit_ff += plate_nominal[0][i] + plate_nominal[1][i];
      count += units[0][i] + units[1][i];
    end
    unit_ff /= count;

    draw_array(0.0);
    vcm_state_reset();
  endtask

  // seeded unit mismatch

  function automatic real gaussian();
    real first, second;
    first = ($urandom() + 1.0) / 4294967297.0;
    second = $urandom() / 4294967296.0;
    return $sqrt(-2.0 * $ln(first)) * $cos(TWO_PI * second);
  endfunction

  // A plate of n units gets sigma / sqrt(n). A half unit is two capacitors of one unit
  // each in series, and each gets its own draw.
  task automatic draw_array(input real sigma_pct);
    for (int s = 0; s < 2; s++) begin
      for (int i = 0; i < 9; i++) begin
        real size = (i < 2) ? units[s][i] / 2.0 : units[s][i];
        plate[s][i] = plate_nominal[s][i] * (1.0 + (sigma_pct > 0.0 ? sigma_pct / 100.0 * gaussian() / $sqrt(size) : 0.0));
        if (i < 2)
          middle_bottom[s][i] = middle_bottom_nominal[s][i] * (1.0 + (sigma_pct > 0.0 ? sigma_pct / 100.0 * gaussian() / $sqrt(size) : 0.0));
      end
    end
    network();
  endtask

  // charge conservation on a side

  task automatic network();
    for (int s = 0; s < 2; s++) begin
      real tracked = top_ground[s];
      for (int i = 0; i < 9; i++) begin
        if (i < 2) begin
          real around = plate[s][i] + middle_bottom[s][i] + middle_ground[s][i];
          weight[s][i] = plate[s][i] * middle_bottom[s][i] / around;
          tracked += plate[s][i] * (middle_bottom[s][i] + middle_ground[s][i]) / around;
        end else begin
          weight[s][i] = plate[s][i];
          tracked += plate[s][i];
        end
      end
      total[s] = tracked + comparator_ff[s];
      input_gain[s] = tracked / total[s];
    end
  endtask

  // top plate from the sampled input and the bottom-plate steps since sampling

  function automatic real top_plate(input int s);
    real shift = comparator_ff[s] * vcm_sampled;
    for (int i = 0; i < 9; i++) shift += weight[s][i] * step[s][i];
    return input_gain[s] * sampled[s] + shift / total[s];
  endfunction

  function automatic real middle_node(input int s, input int i, input real top_now);
    return (plate[s][i] * (top_now - sampled[s]) + middle_bottom[s][i] * step[s][i])
           / (plate[s][i] + middle_bottom[s][i] + middle_ground[s][i]);
  endfunction

  // charge into the bottom terminal of plate i
  function automatic real bottom_charge(input int s, input int i, input real level, input real top_now);
    if (i < 2) return middle_bottom[s][i] * (level - middle_node(s, i, top_now));
    return plate[s][i] * (level - top_now);
  endfunction

  // VCM as a state: kicks decay with the buffer's measured recovery

  task automatic vcm_state_reset();
    for (int k = 0; k < TABLE; k++) vcm_part[k] = 0.0;
    vcm_time = $realtime;
  endtask

  // start as from the operating point: VCM settled, plates on the input
  task automatic settle();
    vcm_state_reset();
    for (int s = 0; s < 2; s++) top[s] = input_at(s, $realtime);
  endtask

  function automatic real vcm_now();
    real value = vcm_settled;
    for (int k = 0; k < recovery_count; k++) begin
      vcm_part[k] *= $exp(-($realtime - vcm_time) / recovery_ns[k]);
      value += vcm_part[k];
    end
    vcm_time = $realtime;
    return value;
  endfunction

  // charge in fC drawn from VCM, spread over the decoupling capacitor
  task automatic vcm_kick(input real charge);
    void'(vcm_now());
    for (int k = 0; k < recovery_count; k++) vcm_part[k] -= recovery_fraction[k] * charge / (1e3 * decap_pf);
  endtask

  // tables, linear between rows and flat beyond them

  function automatic real ron_at(input real volts);
    if (volts <= ron_volts[0]) return ron_ohms[0];
    for (int k = 1; k < ron_count; k++)
      if (volts <= ron_volts[k])
        return ron_ohms[k - 1] + (ron_ohms[k] - ron_ohms[k - 1]) * (volts - ron_volts[k - 1]) / (ron_volts[k] - ron_volts[k - 1]);
    return ron_ohms[ron_count - 1];
  endfunction

  function automatic real slowest_ron();
    real highest = 0.0;
    for (int k = 0; k < ron_count; k++) if (ron_ohms[k] > highest) highest = ron_ohms[k];
    return highest;
  endfunction

  function automatic real offset_at(input real common);
    if (common <= offset_cm[0]) return 1e-3 * offset_mv[0];
    for (int k = 1; k < offset_count; k++)
      if (common <= offset_cm[k])
        return 1e-3 * (offset_mv[k - 1] + (offset_mv[k] - offset_mv[k - 1]) * (common - offset_cm[k - 1]) / (offset_cm[k] - offset_cm[k - 1]));
    return 1e-3 * offset_mv[offset_count - 1];
  endfunction

  // input source: differential dc steps or a sine about VREF/2

  task automatic drive_dc(input real differential);
    dc_before = dc_now;
    dc_now = differential;
    dc_changed = $realtime;
    sine_on = 1'b0;
  endtask

  task automatic drive_sine(input real amplitude, input real frequency_hz, input real phase);
    sine_amplitude = amplitude;
    sine_frequency_ghz = frequency_hz * 1e-9;
    sine_phase = phase;
    sine_on = 1'b1;
  endtask

  function automatic real differential_at(input real t);
    if (sine_on) return sine_amplitude * $sin(TWO_PI * sine_frequency_ghz * t + sine_phase);
    return (t < dc_changed) ? dc_before : dc_now;
  endfunction

  function automatic real input_at(input int s, input real t);
    return vref / 2.0 + (s == 0 ? 0.5 : -0.5) * differential_at(t);
  endfunction

  // bottom-plate levels

  function automatic real level(input logic [1:0] control, input real vcm);
    case (control)
      2'b10: return vref;
      2'b00: return vcm;
      2'b01: return 0.0;
      default: begin
        errors++;
        $display("model: both switches of a plate on at %0t", $realtime);
        return vref;
      end
    endcase
  endfunction

  function automatic logic [17:0] control_of(input int s);
    return s == 0 ? ctl_p : ctl_n;
  endfunction

  function automatic void steps_from(input int s, input logic [17:0] control, input real vcm);
    for (int i = 0; i < 9; i++) step[s][i] = level(control[2*i+1 -: 2], vcm) - held[s][i];
  endfunction

  initial begin
    outp = 1'b0;
    outn = 1'b1;
    previous[0] = '0;
    previous[1] = '0;
    top[0] = 0.0;
    top[1] = 0.0;
  end

  // sampling starts: the comparator inputs leave the plates and return to VCM
  task automatic start_sampling();
    real vcm = vcm_now();
    real charge = 0.0;
    for (int s = 0; s < 2; s++) charge += comparator_ff[s] * (vcm - top[s]);
    vcm_kick(charge);
    track_start = $realtime;
  endtask

  // First-order tracking through the sampling switch, exact for an input that is linear
  // over each 1 ns step, then kT/C of the side's sampled capacitance.
  task automatic end_sampling();
    real vcm = vcm_now();
    logic [17:0] control;
    for (int s = 0; s < 2; s++) begin
      real sampled_ff = total[s] - comparator_ff[s];
      real value = top[s];
      real t = track_start;
      real width, from, to, slope, tau;
      // Tracking is followed over the last 40 time constants only, since what came before
      // is left as exp(-40) of the window's start.
      tau = (source_ohm + slowest_ron()) * sampled_ff * 1e-6;
      if ($realtime - t > 40.0 * tau) begin
        t = $realtime - 40.0 * tau;
        value = input_at(s, t);
      end
      while (t < $realtime - 1e-6) begin
        width = ($realtime - t < 1.0) ? $realtime - t : 1.0;
        from = input_at(s, t);
        to = input_at(s, t + width);
        slope = (to - from) / width;
        tau = (source_ohm + ron_at(value)) * sampled_ff * 1e-6;
        if (tau < 1e-6) value = to;
        else value = to - slope * tau + (value - from + slope * tau) * $exp(-width / tau);
        t += width;
      end
      if (track_start == $realtime) value = input_at(s, $realtime);
      if (noise_on) value += $sqrt(BOLTZMANN * (temperature_c + 273.15) / (sampled_ff * 1e-15)) * gaussian();
      // The sampling switch's charge at the hold edge, in fC on the side's sampled fF. The comparator
      // switch's charge at the join is not added: it depends on the plate's present level and comes
      // back as the plates meet at the decision.
      value += (hold_charge_fc[s] + hold_charge_ff[s] * value) / sampled_ff;
      sampled[s] = value;
      control = control_of(s);
      for (int i = 0; i < 9; i++) held[s][i] = level(control[2*i+1 -: 2], vcm);
      previous[s] = control;
      top[s] = value;
    end
    vcm_sampled = vcm;
  endtask

  // a DAC move: charge of each plate from the level it now sits on
  task automatic move();
    real vcm = vcm_now();
    real from_vcm = 0.0;
    real from_vref = 0.0;
    real top_before, charge;
    logic [17:0] present;
    for (int s = 0; s < 2; s++) begin
      present = control_of(s);
      if (present !== previous[s]) begin
        steps_from(s, previous[s], vcm);
        top_before = top_plate(s);
        for (int i = 0; i < 9; i++)
          held_charge[i] = bottom_charge(s, i, level(previous[s][2*i+1 -: 2], vcm), top_before);
        steps_from(s, present, vcm);
        top[s] = top_plate(s);
        for (int i = 0; i < 9; i++)
          moved[i] = level(present[2*i+1 -: 2], vcm) - level(previous[s][2*i+1 -: 2], vcm);
        for (int i = 0; i < 9; i++) begin
          charge = bottom_charge(s, i, level(present[2*i+1 -: 2], vcm), top[s]) - held_charge[i];
          charge += bus_ground[s][i] * moved[i];
          for (int j = 0; j < 9; j++) if (j != i) charge += bus[s][i][j] * (moved[i] - moved[j]);
          if (present[2*i+1 -: 2] == 2'b00) from_vcm += charge;
          if (present[2*i+1 -: 2] == 2'b10) from_vref += charge;
        end
        previous[s] = present;
      end
    end
    if (!preset) energy += (vref * from_vref + vcm * from_vcm) / (unit_ff * vref * vref);
    vcm_kick(from_vcm);
  endtask

  // Comparator on the top-plate difference, offset against common mode. ngspice has no
  // periodic noise analysis, so the input noise is an estimate from .noise, drawn anew at
  // every decision.
  function automatic real decide();
    real vcm = vcm_now();
    real difference;
    for (int s = 0; s < 2; s++) begin
      steps_from(s, control_of(s), vcm);
      top[s] = top_plate(s);
    end
    difference = top[0] - top[1] - offset_at((top[0] + top[1]) / 2.0);
    if (noise_on) difference += 1e-3 * noise_mv * gaussian();
    if (steered) begin
      difference = ideal_difference();
      if (difference > 0.0 && record >= 0) keep(record);
    end
    return difference;
  endfunction

  // the comparator's hold returns about 2 ns after compare falls
  assign #2 parted = ~compare;

  always @(posedge sample) start_sampling();
  always @(negedge sample) end_sampling();
  always @(ctl_p or ctl_n) if (!sample) move();

  // kick cancellation: each capacitor draws its charge from VCM as it joins VCM, and little as it returns to ground
  // Only whole 0-1 steps count, so the unknown level before reset moves nothing.
  logic [1:0] cancel_was = 2'b00;
  task automatic cancel_step(input int k, input logic level);
    if (level === 1'b1 && cancel_was[k] === 1'b0) vcm_kick(cancel_rise_fc);
    if (level === 1'b0 && cancel_was[k] === 1'b1) vcm_kick(cancel_fall_fc);
    if (level === 1'b0 || level === 1'b1) cancel_was[k] = level;
  endtask
  always @(cancel_first) cancel_step(0, cancel_first);
  always @(cancel_extra) cancel_step(1, cancel_extra);

  always @(posedge clk_cmp) begin
    decided = decide();
    #1;
    outp = decided > 0.0;
    outn = !outp;
  end

  // Linearity over many arrays: each code centre is converted once, steered by an ideal
  // array so that conversion k takes the search path of code k. Its last upward decision
  // is the transition from code k - 1 to k, and is kept so that the input at which it
  // flips can be solved for each drawn array.

  function automatic real ideal_difference();
    real shift = 0.0;
    real unit_weight;
    for (int i = 0; i < 9; i++) begin
      unit_weight = (i < 2) ? 0.5 : real'(1 << (i - 2));
      shift += unit_weight * (level(ctl_p[2*i+1 -: 2], vref / 2.0) - level(ctl_n[2*i+1 -: 2], vref / 2.0)
                              - held[0][i] + held[1][i]);
    end
    return dc_now + shift / 128.0;
  endfunction

  function automatic void keep(input int k);
    for (int s = 0; s < 2; s++)
      for (int i = 0; i < 9; i++) kept_step[k][s][i] = step[s][i];
    kept_vcm_sampled[k] = vcm_sampled;
    kept[k] = 1'b1;
  endfunction

  // The top plates are linear in the input, so the flip is solved directly, with the
  // offset taken at the common mode of the flip.
  function automatic real transition(input int k);
    real shift [2];
    real slope, difference, common, flip;
    for (int s = 0; s < 2; s++) begin
      shift[s] = comparator_ff[s] * kept_vcm_sampled[k];
      for (int i = 0; i < 9; i++) shift[s] += weight[s][i] * kept_step[k][s][i];
      shift[s] /= total[s];
    end
    slope = (input_gain[0] + input_gain[1]) / 2.0;
    difference = (input_gain[0] - input_gain[1]) * vref / 2.0 + shift[0] - shift[1];
    common = ((input_gain[0] + input_gain[1]) * vref / 2.0 + shift[0] + shift[1]) / 2.0;
    flip = (offset_at(common) - difference) / slope;
    common += (input_gain[0] - input_gain[1]) * flip / 4.0;
    return (offset_at(common) - difference) / slope;
  endfunction

endmodule
