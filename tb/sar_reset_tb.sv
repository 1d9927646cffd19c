`timescale 1ns/10ps

// the calibration timing comes from the RTL's parameter defaults, through titrate/sar_bench.py
module sar_reset_tb #(
  parameter int T_START = 0,
  parameter int T_STEP3 = 0,
  parameter int T_STEP2 = 0,
  parameter int T_STEP1 = 0,
  parameter int T_STEP0 = 0
);

  if (T_START < 1 || T_STEP3 < 2 || T_STEP2 < 2 || T_STEP1 < 2 || T_STEP0 < 2)
    $error("sar_reset_tb: calibration timing not given");

  // decision edges counted from the first one that sees en and pgood high
  localparam int FIRST_DECISION = 3 + T_START;
  localparam int SECOND_DECISION = FIRST_DECISION + T_STEP3;
  localparam int READY_EDGE = SECOND_DECISION + T_STEP2 + T_STEP1 + T_STEP0;

  logic clk = 1'bx;
  logic en = 1'bx;
  logic pgood = 1'bx;
  logic cmp = 1'bz;
  logic [3:0] code = 4'bxxxx;
  logic en_run, strobe, comp_en, ready;
  logic [4:0] trim;
  logic [3:0] sel;

  sar_dut dut (.*);

  integer seed = 31415;
  int unknown_outputs = 0;

  function automatic logic any_level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  function automatic logic [3:0] any_code();
    return {any_level(), any_level(), any_level(), any_level()};
  endfunction

  // one count for each output that is unknown at any sample of a hold
  bit [5:0] seen;
  string hold_name;

  task automatic sample(string when);
    logic unknown[6];
    string names[6] = '{"en_run", "trim", "sel", "strobe", "comp_en", "ready"};
    unknown[0] = $isunknown(en_run);
    unknown[1] = $isunknown(trim);
    unknown[2] = $isunknown(sel);
    unknown[3] = $isunknown(strobe);
    unknown[4] = $isunknown(comp_en);
    unknown[5] = $isunknown(ready);
    for (int k = 0; k < 6; k++)
      if (unknown[k] && !seen[k]) begin
        seen[k] = 1'b1;
        unknown_outputs++;
        $display("UNKNOWN %s: %s %b %s", hold_name, names[k],
                 {en_run, trim, sel, strobe, comp_en, ready}, when);
      end
  endtask

  // hold en or pgood low while the other and the data inputs take any level
  task automatic hold_low(string name, string signal, int cycles);
    hold_name = name;
    seen = '0;
    if (signal == "en") en = 1'b0;
    else pgood = 1'b0;
    #10 sample("10 ns after the fall");
    for (int k = 0; k < cycles; k++) begin
      @(posedge clk) #20;
      code = any_code();
      cmp = any_level();
      if (signal == "en") pgood = any_level();
      else en = any_level();
      #25 sample($sformatf("in cycle %0d", k + 1));
      #50 sample($sformatf("at the end of cycle %0d", k + 1));
    end
  endtask

  task automatic run_cycles(int cycles, bit clean_comparator);
    repeat (cycles) begin
      @(posedge clk) #30;
      if (clean_comparator) cmp = $random(seed);
    end
  endtask

  initial begin
    // power-up: clock and every input unknown
    #230 clk = 1'b0;
    fork
      forever #50 clk = ~clk;
    join_none
    en = 1'bz;
    pgood = 1'b1;
    code = 4'bzzzz;
    cmp = 1'bx;
    run_cycles(3, 0);
    en = 1'bx;
    pgood = 1'bx;
    code = 4'b1x0z;
    run_cycles(3, 0);
    hold_low("en falls at power-up, pgood unknown", "en", 20);

    // en unknown with pgood high, then pgood falls
    en = 1'bx;
    pgood = 1'b1;
    run_cycles(20, 0);
    hold_low("pgood falls, en unknown", "pgood", 20);

    // en high impedance, then en falls
    en = 1'bz;
    pgood = 1'b1;
    run_cycles(20, 0);
    hold_low("en falls, en was high impedance", "en", 20);

    // a search on an unknown comparator, then pgood falls
    en = 1'b1;
    pgood = 1'b1;
    code = 4'bxxxx;
    cmp = 1'bx;
    run_cycles((FIRST_DECISION + READY_EDGE) / 2, 0);
    hold_low("pgood falls during a search on an unknown comparator", "pgood", 20);

    // READY with an unknown code, then en falls
    en = 1'b1;
    pgood = 1'b1;
    run_cycles(READY_EDGE + 20, 1);
    code = 4'bx0z1;
    run_cycles(5, 1);
    hold_low("en falls after READY, code unknown", "en", 20);

    // pgood unknown over the first decision, then pgood falls
    en = 1'b1;
    pgood = 1'b1;
    run_cycles(FIRST_DECISION - 5, 1);
    pgood = 1'bx;
    run_cycles(10, 1);
    hold_low("pgood falls, pgood was unknown", "pgood", 20);

    // en falls on the second decision's clock edge with data inputs unknown
    en = 1'b1;
    pgood = 1'b1;
    run_cycles(SECOND_DECISION - 1, 1);
    cmp = 1'bz;
    code = 4'bzzzz;
    @(posedge clk);
    hold_low("en falls on a decision edge", "en", 20);

    // pgood falls on the clock edge that raises the last strobe
    en = 1'b1;
    pgood = 1'b1;
    run_cycles(READY_EDGE - 2, 1);
    cmp = 1'bx;
    @(posedge clk);
    hold_low("pgood falls on a strobe edge", "pgood", 20);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
