`timescale 1ns / 1ps

module sar_control (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        outp,
    input  logic        outn,
    input  logic        parted,
    output logic        sample,
    output logic        preset,
    output logic        compare,
    output logic        clk_cmp,
    output logic        cancel_first,
    output logic        cancel_extra,
    output logic [17:0] ctl_p,
    output logic [17:0] ctl_n,
    output logic [9:0]  code,
    output logic        valid
);

  // bottom-plate levels, {ctl_vref, ctl_gnd}
  localparam logic [1:0] VREF = 2'b10;
  localparam logic [1:0] VCM  = 2'b00;
  localparam logic [1:0] GND  = 2'b01;

  localparam logic [3:0] LAST_CYCLE   = 4'd15;
  localparam logic [3:0] HOLD_CYCLE   = 4'd2;
  localparam logic [3:0] OUTPUT_CYCLE = 4'd14;

  typedef enum logic [1:0] {SIGN, QUARTER, UPPER, BINARY} phase_t;

  logic [3:0]  cycle;
  phase_t      phase;
  logic        converting;
  logic        sign;
  logic [9:0]  threshold;
  logic [2:0]  plate;
  logic [8:0]  magnitude;
  logic [1:0]  level_p [9];
  logic [1:0]  level_n [9];

  // cycle count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cycle <= LAST_CYCLE;
    else        cycle <= cycle + 4'd1;
  end

  // The comparator resets while clk is low, and compare only moves on the falling edge, so the gate cannot glitch.
  assign clk_cmp = clk & compare;

  // A reset parts the comparator at once, but the plates return only once the comparator reports
  // that it has parted, because plates that swing under joined input switches overstress them.
  // Until then the search holds its state.
  logic plates_rst_n;
  assign plates_rst_n = rst_n | ~parted;

  logic [9:0] search_code;
  assign search_code = sign ? {1'b1, magnitude} : {1'b0, ~magnitude};

  // compare and the result
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      compare <= 1'b0;
      code    <= '0;
      valid   <= 1'b0;
    end else begin
      if (cycle == HOLD_CYCLE) compare <= 1'b1;
      if (cycle == LAST_CYCLE) valid <= 1'b0;
      if (cycle == OUTPUT_CYCLE) begin
        code    <= search_code;
        valid   <= 1'b1;
        compare <= 1'b0;
      end
      if (converting && phase == BINARY && plate == 3'd0 && cycle > HOLD_CYCLE && cycle < OUTPUT_CYCLE)
        compare <= 1'b0;
    end
  end

  logic positive;
  logic higher;
  assign positive = outp & ~outn;
  assign higher   = sign ? positive : ~positive;

  function automatic logic [1:0] one_down(input logic [1:0] level);
    return (level == VREF) ? VCM : GND;
  endfunction

  function automatic logic [9:0] step_of(input logic [2:0] index);
    return 10'd1 << (index - 3'd1);
  endfunction

  // search
  always_ff @(negedge clk or negedge plates_rst_n) begin
    if (!plates_rst_n) begin
      sample       <= 1'b1;
      preset       <= 1'b1;
      converting   <= 1'b0;
      phase        <= SIGN;
      sign         <= 1'b0;
      threshold    <= '0;
      plate        <= '0;
      magnitude    <= '0;
      cancel_first <= 1'b0;
      cancel_extra <= 1'b0;
      for (int i = 0; i < 9; i++) begin
        level_p[i] <= (i == 8) ? GND : VREF;
        level_n[i] <= (i == 8) ? GND : VREF;
      end
    end else if (rst_n) begin
      if (cycle == HOLD_CYCLE) begin
        sample     <= 1'b0;
        preset     <= 1'b0;
        converting <= 1'b1;
        phase      <= SIGN;
      end

      if (cycle == LAST_CYCLE) sample <= 1'b1;

      if (cycle == OUTPUT_CYCLE) begin
        preset       <= 1'b1;
        converting   <= 1'b0;
        cancel_first <= 1'b0;
        cancel_extra <= 1'b0;
        for (int i = 0; i < 9; i++) begin
          level_p[i] <= (i == 8) ? GND : VREF;
          level_n[i] <= (i == 8) ? GND : VREF;
        end
      end

      if (converting && cycle > HOLD_CYCLE && cycle < OUTPUT_CYCLE) begin
        case (phase)
          // the higher side drops its non-MSB plates to VCM, a quarter of VREF
          SIGN: begin
            sign         <= positive;
            cancel_first <= 1'b1;
            for (int i = 0; i < 8; i++) begin
              if (positive) level_p[i] <= VCM;
              else          level_n[i] <= VCM;
            end
            threshold <= 10'd128;
            phase     <= QUARTER;
          end

          // above VREF/4 the lower side charges its MSB, else a binary step with plate 7
          QUARTER: begin
            if (higher) begin
              if (sign) level_n[8] <= VREF;
              else      level_p[8] <= VREF;
              threshold <= 10'd384;
              phase     <= UPPER;
            end else begin
              if (sign) level_n[7] <= one_down(level_n[7]);
              else      level_p[7] <= one_down(level_p[7]);
              threshold <= 10'd64;
              plate     <= 3'd6;
              phase     <= BINARY;
            end
          end

          // below 3/4 VREF the extra decision against VREF/2 follows
          UPPER: begin
            if (higher) begin
              if (sign) level_p[7] <= GND;
              else      level_n[7] <= GND;
              threshold <= 10'd448;
              plate     <= 3'd6;
            end else begin
              cancel_extra <= 1'b1;
              for (int i = 0; i < 8; i++) begin
                if (sign) level_n[i] <= VCM;
                else      level_p[i] <= VCM;
              end
              threshold <= 10'd256;
              plate     <= 3'd7;
            end
            phase <= BINARY;
          end

          // monotonic: the side on top moves its plate one level down
          BINARY: begin
            if (plate == 3'd0) begin
              magnitude  <= threshold[8:0] - 9'd1 + {8'd0, higher};
              converting <= 1'b0;
            end else begin
              if (higher == sign) level_p[plate] <= one_down(level_p[plate]);
              else                level_n[plate] <= one_down(level_n[plate]);
              if (higher) threshold <= threshold + step_of(plate);
              else        threshold <= threshold - step_of(plate);
              plate <= plate - 3'd1;
            end
          end
        endcase
      end
    end
  end

  always_comb begin
    for (int i = 0; i < 9; i++) begin
      ctl_p[2*i+1 -: 2] = level_p[i];
      ctl_n[2*i+1 -: 2] = level_n[i];
    end
  end

endmodule
