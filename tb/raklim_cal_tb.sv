`timescale 1ps/1fs

module raklim_cal_pair #(
  parameter real STEP_PS       = 25.0,
  parameter real OFFSET_MV     = 0.0,
  parameter real TRIM_STEP_MV  = 0.5,
  parameter real CMP_OFFSET_MV = 0.0,
  parameter int  JUDGE         = 0,
  parameter real RESET_AT_NS   = 0.0,
  parameter real RESET_FOR_NS  = 0.0
) (
  input  logic       clk,
  input  logic       rst_n,
  output int         failures,
  output logic [5:0] final_code,
  output logic       finished
);

  // JUDGE: 0 smallest residual, 1 within one code of the ideal, 2 left to the top
  localparam int  SEARCH_END   = 52;
  localparam int  HOLD_CLOCKS  = 12;
  localparam int  SETTLE_CLOCKS = 6;
  localparam real CLOCK_NS     = 10.0;

  real        vout;
  logic       dec;
  logic [5:0] code;
  logic       cmp_clk;
  logic       short;
  logic       done;
  logic       pulse = 1'b0;
  wire        reset_n = rst_n & ~pulse;

  raklim_model #(
    .STEP_PS(STEP_PS), .OFFSET_MV(OFFSET_MV), .TRIM_STEP_MV(TRIM_STEP_MV), .CMP_OFFSET_MV(CMP_OFFSET_MV)
  ) model (
    .vin(0.0), .code(code), .short(short), .cmp_clk(cmp_clk), .vout(vout), .dec(dec)
  );

  raklim_cal cal (
    .clk(clk), .rst_n(reset_n), .dec(dec), .code(code), .cmp_clk(cmp_clk), .short(short), .done(done)
  );

  string label;
  real   gain;
  real   comparator_mv;
  real   settle_mv;

  // the comparator's offset and the unsettled part of the sense low-pass at the strobe, both at the input
  initial begin
    label = $sformatf("offset %+.3f mV, step %.2f mV, comparator %+.2f mV", OFFSET_MV, TRIM_STEP_MV, CMP_OFFSET_MV);
    if (RESET_FOR_NS > 0.0) label = {label, $sformatf(", reset at %.1f ns", RESET_AT_NS)};
    gain = model.STAGE1_GAIN * model.STAGE2_GAIN * model.STAGE3_GAIN * model.DRIVER_GAIN * model.SENSE_GAIN;
    comparator_mv = CMP_OFFSET_MV / gain;
    settle_mv = 1.0e3 * model.SENSE_GAIN * model.DRIVER_SWING
              * $exp(-SETTLE_CLOCKS * CLOCK_NS / model.SENSE_TAU_NS) / gain;
  end

  function automatic real residual_mv(input logic [5:0] at);
    return OFFSET_MV + TRIM_STEP_MV * ($itor(at) - 32.0);
  endfunction

  // mid-search reset
  initial if (RESET_FOR_NS > 0.0) begin
    #(RESET_AT_NS * 1000.0) pulse = 1'b1;
    #(RESET_FOR_NS * 1000.0) pulse = 1'b0;
  end

  bit failed_unknown, failed_short, failed_done, failed_cmp_clk, failed_code;
  bit failed_reset, failed_pulses, failed_settle, failed_open, failed_decision;

  task automatic fail(inout bit seen, input string message);
    if (!seen) begin
      seen = 1'b1;
      failures = failures + 1;
      $display("FAIL %s: %s", label, message);
    end
  endtask

  initial begin
    failures = 0;
    finished = 1'b0;
    final_code = 6'd0;
  end

  // clocks since the release, counted as the synchroniser sees them
  int edges;

  always @(posedge clk or negedge reset_n)
    if (!reset_n) edges <= 0;
    else          edges <= edges + 1;

  always @(negedge reset_n) if ($time > 0) begin
    #1;
    if (!reset_n && (code !== 6'b100000 || done !== 1'b0 || short !== 1'b0 || cmp_clk !== 1'b0))
      fail(failed_reset, $sformatf("right after the reset was asserted code = %b, short = %b, cmp_clk = %b, done = %b",
                                   code, short, cmp_clk, done));
  end

  int pulses;

  always @(posedge cmp_clk) pulses = pulses + 1;

  // expected outputs at mid-cycle, from the clock count and the decisions seen
  logic [5:0] code_expected;
  logic [5:0] code_before;
  logic       dec_before;
  logic       cmp_clk_before;
  int         steady;
  int         clock;
  int         bit_index;
  logic       short_expected;
  logic       cmp_clk_expected;
  logic       done_expected;
  real        residual;

  always @(negedge clk) begin
    clock = reset_n ? edges : 0;

    if (clock == 0) begin
      code_expected = 6'b100000;
      pulses = 0;
    end

    if ((^{code, cmp_clk, short, done}) === 1'bx)
      fail(failed_unknown, $sformatf("unknown output at clock %0d after the release: code = %b, cmp_clk = %b, short = %b, done = %b",
                                     clock, code, cmp_clk, short, done));

    // bit 5 - n is decided at clock 11 + 8 n and the next bit is set for its trial
    if (clock >= 11 && clock <= 51 && (clock - 11) % 8 == 0) begin
      bit_index = 5 - (clock - 11) / 8;
      if (dec_before) code_expected[bit_index] = 1'b0;
      if (bit_index > 0) code_expected[bit_index - 1] = 1'b1;
    end

    short_expected   = clock >= 3 && clock <= 50;
    cmp_clk_expected = short_expected && (clock - 3) % 8 == 6;
    done_expected    = clock >= SEARCH_END;

    if (short !== short_expected)
      fail(failed_short, $sformatf("short is %b at clock %0d after the release, expected %b", short, clock, short_expected));
    if (cmp_clk !== cmp_clk_expected)
      fail(failed_cmp_clk, $sformatf("cmp_clk is %b at clock %0d after the release, expected %b", cmp_clk, clock, cmp_clk_expected));
    if (done !== done_expected)
      fail(failed_done, $sformatf("done is %b at clock %0d after the release, expected %b", done, clock, done_expected));
    if (code !== code_expected)
      fail(failed_code, $sformatf("code is %0d at clock %0d after the release, expected %0d", code, clock, code_expected));

    steady = code === code_before ? steady + 1 : 0;

    // strobe on the last rising edge, judged on the code held before it
    if (cmp_clk === 1'b1 && cmp_clk_before !== 1'b1) begin
      if (short !== 1'b1)
        fail(failed_open, $sformatf("the comparator was strobed with the short open at clock %0d", clock));
      if (steady < SETTLE_CLOCKS)
        fail(failed_settle, $sformatf("the code had been steady for %0d clocks at the strobe at clock %0d, fewer than %0d",
                                      steady, clock, SETTLE_CLOCKS));
      // the dac sits half a step lower while the short is closed
      residual = residual_mv(code_before) - TRIM_STEP_MV / 2.0 + comparator_mv;
      if ((residual > settle_mv && dec !== 1'b1) || (residual < -settle_mv && dec !== 1'b0))
        fail(failed_decision, $sformatf("dec is %b at code %0d, where the residual plus the comparator's offset is %+.3f mV",
                                        dec, code_before, residual));
    end

    if (clock == SEARCH_END && pulses != 6)
      fail(failed_pulses, $sformatf("cmp_clk pulsed %0d times in the search, expected 6", pulses));

    if (clock == SEARCH_END + HOLD_CLOCKS && !finished) begin
      final_code = code;
      judge();
      finished = 1'b1;
    end

    code_before    = code;
    dec_before     = dec;
    cmp_clk_before = cmp_clk;
  end

  bit failed_result;

  task automatic judge();
    real ideal;
    real allowed;
    real nearest;

    ideal   = 32.0 - OFFSET_MV / TRIM_STEP_MV;
    allowed = TRIM_STEP_MV / 2.0 + (comparator_mv < 0.0 ? -comparator_mv : comparator_mv) + settle_mv;
    nearest = $floor(ideal + 0.5);
    residual = residual_mv(code);

    if ((^code) === 1'bx)
      fail(failed_result, $sformatf("the search ended with the code unknown (%b)", code));
    else if (JUDGE == 0 && ideal < -0.5 && code != 6'd0)
      fail(failed_result, $sformatf("the offset is past the reach of code 0, yet the code ended at %0d", code));
    else if (JUDGE == 0 && ideal > 63.5 && code != 6'd63)
      fail(failed_result, $sformatf("the offset is past the reach of code 63, yet the code ended at %0d", code));
    else if (JUDGE == 0 && ideal >= -0.5 && ideal <= 63.5 && (residual > allowed || residual < -allowed))
      fail(failed_result, $sformatf("code %0d leaves %+.3f mV, more than the %.3f mV allowed (ideal code %.2f)",
                                    code, residual, allowed, ideal));
    else if (JUDGE == 1 && ($itor(code) > nearest + 1.0 || $itor(code) < nearest - 1.0))
      fail(failed_result, $sformatf("code %0d is not within one code of the ideal %0.0f", code, nearest));
  endtask

endmodule

module raklim_cal_tb;

  // The search needs only settled levels, so the model takes a 25 ps step. Its
  // sections stay stable there up to an f0 of about 13 GHz at a Q of 0.6.
  localparam real STEP_PS    = 25.0;
  localparam real GAIN       = 2.4 * 2.4 * 2.4 * 2.5 * 0.85;  // model's default, pins to sense
  localparam real TIMEOUT_NS = 1300.0;
  localparam int  SWEEP_A    = 21;
  localparam int  SWEEP_B    = 17;
  localparam int  BOUNDARY   = 8;
  localparam int  RESETS     = 4;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #5000 clk = ~clk;

  initial #23400 rst_n = 1'b1;

  // offsets on a code boundary, and comparator offsets in steps at the input
  function automatic real boundary_trim_step(input int n);
    return n < 4 ? 0.5 : 0.57;
  endfunction

  function automatic real boundary_offset_steps(input int n);
    case (n)
      0: return 0.0;
      1: return 3.0;
      2: return -11.0;
      3: return 32.0;
      4: return -31.0;
      5: return 7.0;
      6: return -20.0;
      default: return 32.0;
    endcase
  endfunction

  function automatic real boundary_comparator_steps(input int n);
    case (n)
      1, 4:    return 0.4;
      2, 5, 7: return -0.4;
      default: return 0.0;
    endcase
  endfunction

  // mid-search resets, each on a pair of sweep a: in the first settle, just after
  // a strobe, a 3.3 ns pulse between clock edges after a read, and as the last bit
  // starts to settle
  function automatic int reset_index(input int n);
    case (n)
      0: return 5;
      1: return 9;
      2: return 12;
      default: return 16;
    endcase
  endfunction

  function automatic real reset_at(input int n);
    case (n)
      0: return 73.3;
      1: return 186.2;
      2: return 365.4;
      default: return 447.3;
    endcase
  endfunction

  function automatic real reset_for(input int n);
    case (n)
      0: return 31.4;
      1: return 18.7;
      2: return 3.3;
      default: return 6.1;
    endcase
  endfunction

  function automatic real sweep_a_offset(input int n);
    return -22.702 + 2.257 * n;
  endfunction

  function automatic real sweep_b_offset(input int n);
    return -25.75 + 3.13 * n;
  endfunction

  logic [5:0]          sweep_a_code [SWEEP_A];
  logic [5:0]          sweep_b_code [SWEEP_B];
  logic [5:0]          boundary_code [BOUNDARY];
  logic [5:0]          reset_code [RESETS];
  int                  sweep_a_failures [SWEEP_A];
  int                  sweep_b_failures [SWEEP_B];
  int                  boundary_failures [BOUNDARY];
  int                  reset_failures [RESETS];
  logic [SWEEP_A-1:0]  sweep_a_finished;
  logic [SWEEP_B-1:0]  sweep_b_finished;
  logic [BOUNDARY-1:0] boundary_finished;
  logic [RESETS-1:0]   reset_finished;

  genvar n;

  for (n = 0; n < SWEEP_A; n++) begin : sweep_a
    raklim_cal_pair #(.STEP_PS(STEP_PS), .OFFSET_MV(sweep_a_offset(n)), .TRIM_STEP_MV(0.5)) pair (
      .clk(clk), .rst_n(rst_n),
      .failures(sweep_a_failures[n]), .final_code(sweep_a_code[n]), .finished(sweep_a_finished[n])
    );
  end

  for (n = 0; n < SWEEP_B; n++) begin : sweep_b
    raklim_cal_pair #(.STEP_PS(STEP_PS), .OFFSET_MV(sweep_b_offset(n)), .TRIM_STEP_MV(0.57)) pair (
      .clk(clk), .rst_n(rst_n),
      .failures(sweep_b_failures[n]), .final_code(sweep_b_code[n]), .finished(sweep_b_finished[n])
    );
  end

  for (n = 0; n < BOUNDARY; n++) begin : boundary
    raklim_cal_pair #(
      .STEP_PS(STEP_PS),
      .OFFSET_MV(boundary_offset_steps(n) * boundary_trim_step(n)),
      .TRIM_STEP_MV(boundary_trim_step(n)),
      .CMP_OFFSET_MV(boundary_comparator_steps(n) * boundary_trim_step(n) * GAIN),
      .JUDGE(1)
    ) pair (
      .clk(clk), .rst_n(rst_n),
      .failures(boundary_failures[n]), .final_code(boundary_code[n]), .finished(boundary_finished[n])
    );
  end

  for (n = 0; n < RESETS; n++) begin : restart
    raklim_cal_pair #(
      .STEP_PS(STEP_PS),
      .OFFSET_MV(sweep_a_offset(reset_index(n))),
      .TRIM_STEP_MV(0.5),
      .JUDGE(2),
      .RESET_AT_NS(reset_at(n)),
      .RESET_FOR_NS(reset_for(n))
    ) pair (
      .clk(clk), .rst_n(rst_n),
      .failures(reset_failures[n]), .final_code(reset_code[n]), .finished(reset_finished[n])
    );
  end

  // Icarus 13 miscounts $countones and $isunknown of a concatenation, so the flags are gathered first
  wire [SWEEP_A+SWEEP_B+BOUNDARY+RESETS-1:0] finished = {sweep_a_finished, sweep_b_finished, boundary_finished, reset_finished};
  int failures;

  initial begin
    failures = 0;

    fork
      wait (&finished);
      #(TIMEOUT_NS * 1000.0);
    join_any

    if (!(&finished)) begin
      failures = failures + 1;
      $display("FAIL time-out at %.0f ns, only %0d of %0d pairs finished their checks",
               $realtime / 1000.0, $countones(finished), $bits(finished));
    end

    // a higher offset never ends at a higher code
    for (int i = 1; i < SWEEP_A; i++)
      if (sweep_a_finished[i] && sweep_a_finished[i - 1] && sweep_a_code[i] > sweep_a_code[i - 1]) begin
        failures = failures + 1;
        $display("FAIL step 0.50 mV: offset %+.3f mV ended at code %0d, above the %0d of offset %+.3f mV",
                 sweep_a_offset(i), sweep_a_code[i], sweep_a_code[i - 1], sweep_a_offset(i - 1));
      end
    for (int i = 1; i < SWEEP_B; i++)
      if (sweep_b_finished[i] && sweep_b_finished[i - 1] && sweep_b_code[i] > sweep_b_code[i - 1]) begin
        failures = failures + 1;
        $display("FAIL step 0.57 mV: offset %+.3f mV ended at code %0d, above the %0d of offset %+.3f mV",
                 sweep_b_offset(i), sweep_b_code[i], sweep_b_code[i - 1], sweep_b_offset(i - 1));
      end

    // a restarted search ends where the undisturbed one did
    for (int i = 0; i < RESETS; i++)
      if (reset_finished[i] && sweep_a_finished[reset_index(i)] && reset_code[i] !== sweep_a_code[reset_index(i)]) begin
        failures = failures + 1;
        $display("FAIL offset %+.3f mV, reset at %.1f ns: ended at code %0d, the undisturbed search at %0d",
                 sweep_a_offset(reset_index(i)), reset_at(i), reset_code[i], sweep_a_code[reset_index(i)]);
      end

    for (int i = 0; i < SWEEP_A; i++)  failures = failures + sweep_a_failures[i];
    for (int i = 0; i < SWEEP_B; i++)  failures = failures + sweep_b_failures[i];
    for (int i = 0; i < BOUNDARY; i++) failures = failures + boundary_failures[i];
    for (int i = 0; i < RESETS; i++)   failures = failures + reset_failures[i];

    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
