`timescale 1ps/1fs

module raklim_section #(
  parameter real STEP_PS = 0.5,
  parameter real GAIN    = 1.0,
  parameter real F0      = 5.0e9,
  parameter real Q       = 0.577,
  parameter real LIMIT   = 1.0
) (
  input  real u,
  output real y
);

  localparam real PI = 3.14159265358979;
  localparam real DT = STEP_PS * 1.0e-12;
  localparam real W0 = 2.0 * PI * F0;

  real x = 0.0;
  real dx = 0.0;
  real accel;
  real x_trial;
  real dx_trial;
  real accel_trial;

  // x'' = w0^2 (gain u - x) - (w0 / q) x', one heun step per tick
  always #(STEP_PS) begin
    accel       = W0 * W0 * (GAIN * u - x) - W0 / Q * dx;
    x_trial     = x + DT * dx;
    dx_trial    = dx + DT * accel;
    accel_trial = W0 * W0 * (GAIN * u - x_trial) - W0 / Q * dx_trial;
    x           = x + DT * (dx + dx_trial) / 2.0;
    dx          = dx + DT * (accel + accel_trial) / 2.0;
    y           = LIMIT * $tanh(x / LIMIT);
  end

endmodule

module raklim_model #(
  parameter real STEP_PS = 0.5,

  parameter real STAGE1_GAIN  = 2.4,
  parameter real STAGE1_F0    = 6.0e9,
  parameter real STAGE1_Q     = 0.6,
  parameter real STAGE1_LIMIT = 0.25,
  parameter real STAGE2_GAIN  = 2.4,
  parameter real STAGE2_F0    = 6.0e9,
  parameter real STAGE2_Q     = 0.6,
  parameter real STAGE2_LIMIT = 0.25,
  parameter real STAGE3_GAIN  = 2.4,
  parameter real STAGE3_F0    = 6.0e9,
  parameter real STAGE3_Q     = 0.6,
  parameter real STAGE3_LIMIT = 0.25,

  parameter real DRIVER_GAIN  = 2.5,
  parameter real DRIVER_F0    = 8.0e9,
  parameter real DRIVER_Q     = 0.6,
  parameter real DRIVER_SWING = 0.65,

  parameter real OFFSET_MV    = 0.0,
  parameter real TRIM_STEP_MV = 0.5,

  parameter real SENSE_GAIN    = 0.85,
  parameter real SENSE_TAU_NS  = 10.0,
  parameter real CMP_OFFSET_MV = 0.0
) (
  input  real        vin,
  input  logic [5:0] code,
  input  logic       short,
  input  logic       cmp_clk,
  output real        vout,
  output logic       dec
);

  localparam real DT = STEP_PS * 1.0e-12;

  real offset;
  real front;
  real stage1;
  real stage2;
  real stage3;
  real sense = 0.0;

  // offset at the pins, untrimmed plus one step per code from mid-scale,
  // half a step lower while the short is closed for the search
  always @* begin
    offset = 1.0e-3 * (OFFSET_MV + TRIM_STEP_MV * ($itor(code) - 32.0 - (short ? 0.5 : 0.0)));
    front  = (short ? 0.0 : vin) + offset;
  end

  // gain chain
  raklim_section #(STEP_PS, STAGE1_GAIN, STAGE1_F0, STAGE1_Q, STAGE1_LIMIT) section1 (front,  stage1);
  raklim_section #(STEP_PS, STAGE2_GAIN, STAGE2_F0, STAGE2_Q, STAGE2_LIMIT) section2 (stage1, stage2);
  raklim_section #(STEP_PS, STAGE3_GAIN, STAGE3_F0, STAGE3_Q, STAGE3_LIMIT) section3 (stage2, stage3);
  raklim_section #(STEP_PS, DRIVER_GAIN, DRIVER_F0, DRIVER_Q, DRIVER_SWING / 2.0) driver (stage3, vout);

  // sense follower and low-pass
  always #(STEP_PS) sense = sense + DT / (SENSE_TAU_NS * 1.0e-9) * (SENSE_GAIN * vout - sense);

  // comparator, latched until the next strobe
  initial dec = 1'b0;
  always @(posedge cmp_clk) dec <= (sense + 1.0e-3 * CMP_OFFSET_MV > 0.0);

endmodule
