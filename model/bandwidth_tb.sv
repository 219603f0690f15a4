`timescale 1ps/1fs

module bandwidth_tb;

  localparam real STEP_PS   = 0.5;
  localparam real PI        = 3.14159265358979;
  localparam real AMPLITUDE = 1.0e-5;
  localparam int  SEARCHES  = 24;

  real  vin = 0.0;
  real  vout;
  logic dec;

  raklim_model model (
    .vin(vin), .code(6'd32), .short(1'b0), .cmp_clk(1'b0), .vout(vout), .dec(dec)
  );

  real dc_gain;
  real low;
  real high;
  real middle;
  real gain;

  // in-phase and quadrature sums over whole periods after the settling time
  task automatic response(input real frequency, output real result);
    real period_ps;
    real t_ps;
    real settle_ps;
    real stop_ps;
    real in_phase;
    real quadrature;
    int  steps;

    period_ps  = 1.0e12 / frequency;
    settle_ps  = 3000.0 + 2.0 * period_ps;
    stop_ps    = settle_ps + 4.0 * period_ps;
    in_phase   = 0.0;
    quadrature = 0.0;
    steps      = 0;
    t_ps       = 0.0;
    while (t_ps < stop_ps) begin
      vin = AMPLITUDE * $sin(2.0 * PI * t_ps / period_ps);
      #(STEP_PS);
      t_ps = t_ps + STEP_PS;
      if (t_ps > settle_ps) begin
        in_phase   = in_phase + vout * $sin(2.0 * PI * t_ps / period_ps);
        quadrature = quadrature + vout * $cos(2.0 * PI * t_ps / period_ps);
        steps      = steps + 1;
      end
    end
    result = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / steps / AMPLITUDE;
  endtask

  initial begin
    // gain from two settled steps, so the untrimmed offset drops out
    vin = AMPLITUDE;
    #5000;
    dc_gain = vout;
    vin = -AMPLITUDE;
    #5000;
    dc_gain = (dc_gain - vout) / (2.0 * AMPLITUDE);
    $display("model_dc_gain = %.6g", dc_gain);

    // -3 dB point, bisection on a log scale
    low  = 1.0e8;
    high = 2.0e10;
    response(high, gain);
    if (gain > dc_gain / $sqrt(2.0)) begin
      $display("model_error = the response is still above -3 dB at %g Hz", high);
      $finish;
    end
    repeat (SEARCHES) begin
      middle = $sqrt(low * high);
      response(middle, gain);
      if (gain > dc_gain / $sqrt(2.0)) low = middle;
      else                             high = middle;
    end
    $display("model_bw_hz = %.6g", $sqrt(low * high));
    $finish;
  end

endmodule
