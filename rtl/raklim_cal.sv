module raklim_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic [5:0] code,
  output logic       cmp_clk,
  output logic       short,
  output logic       done
);

  localparam logic [2:0] STROBE_PHASE = 3'd6;
  localparam logic [2:0] READ_PHASE   = 3'd7;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] phase;
  logic [5:0] trial;
  logic [5:0] code_next;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // clear the trial bit when the output was high, then try the next one
  assign code_next = (dec ? code & ~trial : code) | (trial >> 1);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code    <= 6'b100000;
      trial   <= 6'b100000;
      phase   <= 3'd0;
      cmp_clk <= 1'b0;
      short   <= 1'b0;
      done    <= 1'b0;
    end else if (short) begin
      phase   <= phase + 3'd1;
      cmp_clk <= (phase == STROBE_PHASE - 3'd1);

      if (phase == READ_PHASE) begin
        code  <= code_next;
        trial <= trial >> 1;
        if (trial[0]) short <= 1'b0;
      end
    end else if (!done) begin
      // done follows the last code change by one clock, so the code is
      // settled at the buffers before done rises
      if (trial == 6'd0) done  <= 1'b1;
      else               short <= 1'b1;
    end
  end

endmodule
