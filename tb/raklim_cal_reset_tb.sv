`timescale 1ps/1fs

module raklim_cal_reset_tb;

  localparam int RESET_CLOCKS = 5;
  localparam int RUN_CLOCKS   = 70;

  typedef enum int {LOW, HIGH, UNDECIDED} dec_mode_t;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       dec = 1'bx;
  logic [5:0] code;
  logic       cmp_clk;
  logic       short;
  logic       done;

  raklim_cal cal (
    .clk(clk), .rst_n(rst_n), .dec(dec), .code(code), .cmp_clk(cmp_clk), .short(short), .done(done)
  );

  always #5000 clk = ~clk;

  // comparator stand-in, unknown until its first strobe when undecided
  dec_mode_t mode = UNDECIDED;
  int        strobes = 0;

  always @(posedge cmp_clk) begin
    if (mode == UNDECIDED) dec <= strobes % 3 == 0;
    strobes = strobes + 1;
  end

  // output bits seen unknown
  wire [8:0] outputs = {done, short, cmp_clk, code};
  logic [8:0] unknown = '0;
  string scenario;
  bit checking = 1'b0;

  function automatic string bit_name(input int index);
    case (index)
      8:       return "done";
      7:       return "short";
      6:       return "cmp_clk";
      default: return $sformatf("code[%0d]", index);
    endcase
  endfunction

  task automatic check();
    for (int i = 0; i < 9; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("FAIL %s is %b at %.1f ns, %s", bit_name(i), outputs[i], $realtime / 1000.0, scenario);
      end
  endtask

  always @(negedge clk) if (checking) check();

  // assert off the clock edges, check at once, hold, release, and run a search
  task automatic restart(input dec_mode_t held, input string name, input int clocks);
    mode = held;
    case (held)
      LOW:     dec = 1'b0;
      HIGH:    dec = 1'b1;
      default: dec = 1'bx;
    endcase
    scenario = name;
    #1300 rst_n = 1'b0;
    #1 check();
    repeat (RESET_CLOCKS) @(posedge clk);
    #2700 rst_n = 1'b1;
    repeat (clocks) @(posedge clk);
  endtask

  initial begin
    scenario = "at power-up with dec unknown";
    @(posedge clk);
    #1000 checking = 1'b1;
    repeat (RESET_CLOCKS) @(posedge clk);
    #2700 rst_n = 1'b1;
    repeat (RUN_CLOCKS) @(posedge clk);

    restart(LOW, "reset after done with dec low", 30);
    restart(HIGH, "reset in mid-search with dec high", RUN_CLOCKS);
    restart(UNDECIDED, "reset after done with dec unknown until the next strobe", RUN_CLOCKS);

    $display("logic.reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
