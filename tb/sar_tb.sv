`timescale 1ns/10ps

// the calibration timing comes from the RTL's parameter defaults, through titrate/sar_bench.py
module sar_tb #(
  parameter int T_START = 0,
  parameter int T_STEP3 = 0,
  parameter int T_STEP2 = 0,
  parameter int T_STEP1 = 0,
  parameter int T_STEP0 = 0
);

  if (T_START < 1 || T_STEP3 < 2 || T_STEP2 < 2 || T_STEP1 < 2 || T_STEP0 < 2)
    $error("sar_tb: calibration timing not given");

  localparam real PERIOD = 100.0;
  localparam int SYNC_STAGES = 2;

  // decision edges, counted from the first one that sees en and pgood high
  localparam int DECISION4 = SYNC_STAGES + 1 + T_START;
  localparam int DECISION3 = DECISION4 + T_STEP3;
  localparam int DECISION2 = DECISION3 + T_STEP2;
  localparam int DECISION1 = DECISION2 + T_STEP1;
  localparam int DECISION0 = DECISION1 + T_STEP0;
  localparam int READY_EDGE = DECISION0;

  function automatic int decided_on(int edge_number);
    case (edge_number)
      DECISION4: return 4;
      DECISION3: return 3;
      DECISION2: return 2;
      DECISION1: return 1;
      DECISION0: return 0;
      default:   return -1;
    endcase
  endfunction

  // analog loop in mV at VOUT, the comparator offset in mV at its input
  localparam real TARGET_MV = -3560.0;
  localparam real TRIM_GAIN = 20.0 / 3550.0;
  localparam real DIVIDER_GAIN = 3.96;

  logic clk = 1'b0;
  // unknown until the first case drives them low, because from a 0 at time 0
  // the RTL's clear would see no falling edge and the gated clock no rising one
  logic en = 1'bx;
  logic pgood = 1'bx;
  logic cmp = 1'b0;
  logic [3:0] code = 4'd0;
  logic en_run, strobe, comp_en, ready;
  logic [4:0] trim;
  logic [3:0] sel;

  sar_dut dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  real error_mv = 0.0;
  real offset_mv = 0.0;
  integer seed = 20240611;

  function automatic real vout_mv(int trim_code, int sel_code);
    return (-(2750.0 + 100.0 * sel_code) + error_mv) * (1.0 + TRIM_GAIN * (trim_code - 16));
  endfunction

  function automatic logic comparator(int trim_code, int sel_code);
    return (vout_mv(trim_code, sel_code) - TARGET_MV) / DIVIDER_GAIN + offset_mv > 0.0;
  endfunction

  // the ideal search ends on the largest code the comparator still calls high
  function automatic int ideal_trim();
    for (int value = 31; value > 0; value--)
      if (comparator(value, 8)) return value;
    return 0;
  endfunction

  function automatic real uniform(real low, real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100001) / 100000.0;
  endfunction

  // comparator: strobed on the falling edge, an SR latch between strobes
  always @(negedge clk)
    if (comp_en === 1'b1 && strobe === 1'b1) begin
      if ($isunknown(trim) || $isunknown(sel)) cmp <= 1'bx;
      else cmp <= comparator(trim, sel);
    end

  // reference: edge count and trim of the ideal search, cleared while en or pgood is low
  logic arm;
  assign arm = en & pgood;

  int edges = 0;
  int reference_trim = 16;
  int decided;
  real arm_changed = 0.0;

  always @(arm) begin
    arm_changed = $realtime;
    if (!arm) begin
      edges = 0;
      reference_trim = 16;
    end
  end

  event counted;

  always @(posedge clk) begin
    if (arm) begin
      edges++;
      decided = decided_on(edges);
      if (decided >= 0) begin
        if (!comparator(reference_trim, 8)) reference_trim &= ~(1 << decided);
        if (decided > 0) reference_trim |= 1 << (decided - 1);
      end
    end
    -> counted;
  end

  // failed checks, each listed once per case
  typedef enum int {EN_RUN, TRIM, SEL, STROBE, COMP_EN, READY, READY_EDGE_CHECK, FINAL_TRIM, FINISHED} check_t;
  string check_names[9] = '{"en_run", "trim", "sel", "strobe", "comp_en", "ready",
                            "ready timing", "final trim", "search finished"};

  string case_name = "";
  bit [FINISHED:0] missed = '0;
  int failures = 0;
  int cases = 0;
  int first_ready = -1;

  task automatic miss(check_t check, string text);
    if (!missed[check]) begin
      missed[check] = 1'b1;
      failures++;
      $display("FAIL %s: %s %s at %0.0f ns", case_name, check_names[check], text, $realtime);
    end
  endtask

  // each cycle: new code, a loose comparator output while it is off, then the check
  always @(posedge clk) begin
    #30 code <= $random(seed);
    #40 if (comp_en !== 1'b1) cmp <= $random(seed);
    #25 check_cycle();
  end

  task automatic check_cycle();
    int n;
    logic want_ready;

    // outputs may still be moving just after en or pgood changed
    if (cases == 0 || $realtime - arm_changed < 10.0) return;
    n = arm ? edges : 0;
    want_ready = n >= READY_EDGE;

    if (en_run !== (n >= SYNC_STAGES))
      miss(EN_RUN, $sformatf("%b after edge %0d, expected %b", en_run, n, n >= SYNC_STAGES));
    if (comp_en !== (n >= SYNC_STAGES && n < READY_EDGE))
      miss(COMP_EN, $sformatf("%b after edge %0d", comp_en, n));
    if (strobe !== (decided_on(n + 1) >= 0))
      miss(STROBE, $sformatf("%b after edge %0d", strobe, n));
    if (ready !== want_ready)
      miss(READY, $sformatf("%b after edge %0d", ready, n));
    if (trim !== 5'(reference_trim))
      miss(TRIM, $sformatf("%0d after edge %0d, expected %0d", trim, n, reference_trim));
    if (sel !== (want_ready ? code : 4'd8))
      miss(SEL, $sformatf("%0d after edge %0d with code %0d, expected %0d", sel, n, code,
                          want_ready ? code : 4'd8));

    if (ready === 1'b1 && first_ready < 0) first_ready = n;
    if (!arm) first_ready = -1;
  endtask

  // case control
  task automatic begin_case(string name, real error, real offset);
    @(posedge clk) #20;
    en = 1'b0;
    pgood = 1'b0;
    error_mv = error;
    offset_mv = offset;
    repeat (3) @(posedge clk);
    case_name = name;
    missed = '0;
    first_ready = -1;
    cases++;
  endtask

  task automatic wait_edges(int count);
    int guard = 0;
    do begin
      @(counted);
      guard++;
    end while (!(arm && edges >= count) && guard < 4 * READY_EDGE);
  endtask

  task automatic end_case(int hold = 3);
    wait_edges(READY_EDGE + hold);
    #90;
    if (!(arm && edges >= READY_EDGE + hold))
      miss(FINISHED, "never, en and pgood did not stay high");
    if (first_ready != READY_EDGE)
      miss(READY_EDGE_CHECK, $sformatf("READY first seen after edge %0d, expected %0d", first_ready, READY_EDGE));
    if (trim !== 5'(ideal_trim()))
      miss(FINAL_TRIM, $sformatf("%0d, the ideal search gives %0d (error %.1f mV, offset %.2f mV)",
                                 trim, ideal_trim(), error_mv, offset_mv));
  endtask

  task automatic plain_case(string name, real error, real offset);
    begin_case(name, error, offset);
    @(posedge clk) #20;
    en = 1'b1;
    pgood = 1'b1;
    end_case();
  endtask

  // en or pgood low for width ns, starting phase ns after the given edge of the search;
  // the load changes meanwhile, so a search that went on would end elsewhere
  task automatic drop_case(string signal, int at_edge, real phase, real width,
                           real error, real later_error, real offset);
    begin_case($sformatf("%s low %.0f ns after edge %0d", signal, width, at_edge), error, offset);
    @(posedge clk) #20;
    en = 1'b1;
    pgood = 1'b1;
    if (at_edge == 0) #30;
    else begin
      wait_edges(at_edge);
      #(phase);
    end

    if (signal == "en") en = 1'b0;
    else pgood = 1'b0;
    error_mv = later_error;
    #(width);
    en = 1'b1;
    pgood = 1'b1;
    end_case();
  endtask

  task automatic late_case(string name, real en_delay, real pgood_delay, real error, real offset);
    begin_case(name, error, offset);
    @(posedge clk) #20;
    fork
      #(en_delay) en = 1'b1;
      #(pgood_delay) pgood = 1'b1;
    join
    end_case();
  endtask

  real WIDTHS[5] = '{3.0, 25.0, 60.0, 130.0, 270.0};
  real PHASES[5] = '{20.0, 60.0, 60.0, 20.0, 60.0};
  real OFFSETS[5] = '{-5.0, -1.5, 0.0, 1.5, 5.0};
  real PGOOD_WIDTHS[3] = '{60.0, 130.0, 2000.0};

  int positions[$];
  int index = 0;
  real random_error, random_offset;

  initial begin
    // untrimmed error against comparator offset, beyond the trim range at both ends
    for (int error = -400; error <= 400; error += 10)
      for (int k = 0; k < 5; k++)
        plain_case($sformatf("error %0d mV, offset %.1f mV", error, OFFSETS[k]), error, OFFSETS[k]);

    for (int k = 0; k < 150; k++) begin
      random_error = uniform(-420.0, 420.0);
      random_offset = uniform(-6.0, 6.0);
      plain_case($sformatf("random %0d, error %.2f mV, offset %.3f mV", k, random_error, random_offset),
                 random_error, random_offset);
    end

    // every phase of the search: synchroniser, the first wait, each step and after READY
    positions = '{0, 1, 2, 3, 10, DECISION4 - 2,
                  DECISION4 - T_START / 2, DECISION4 - 1, DECISION4,
                  DECISION3 - T_STEP3 / 2, DECISION3 - 1, DECISION3,
                  DECISION2 - T_STEP2 / 2, DECISION2 - 1, DECISION2,
                  DECISION1 - T_STEP1 / 2, DECISION1 - 1, DECISION1,
                  DECISION0 - T_STEP0 / 2, DECISION0 - 1, DECISION0,
                  READY_EDGE + 10};

    foreach (positions[p])
      for (int w = 0; w < 5; w++) begin
        index++;
        drop_case("en", positions[p], PHASES[w], WIDTHS[w],
                  -300.0 + (index * 53) % 600, 300.0 - (index * 71) % 600, (index % 5 - 2) * 1.7);
      end

    foreach (positions[p])
      for (int w = 0; w < 3; w++) begin
        index++;
        drop_case("pgood", positions[p], 60.0, PGOOD_WIDTHS[w],
                  -250.0 + (index * 37) % 500, 250.0 - (index * 59) % 500, (index % 5 - 2) * 1.3);
      end

    // pgood late, early, and bouncing as the bias starts
    late_case("pgood 40 ns after en", 0.0, 40.0, 130.0, 2.0);
    late_case("pgood 140 ns after en", 0.0, 140.0, -170.0, -2.0);
    late_case("pgood 3 us after en", 0.0, 3040.0, 55.0, 0.5);
    late_case("pgood 40 us after en", 0.0, 40040.0, -35.0, -0.5);
    late_case("en 1 us after pgood", 1040.0, 0.0, 260.0, 4.0);
    begin_case("pgood bouncing", -90.0, 1.0);
    @(posedge clk) #20 en = 1'b1;
    repeat (5) @(posedge clk);
    #60 pgood = 1'b1;
    @(posedge clk) #20 pgood = 1'b0;
    #230 pgood = 1'b1;
    #30 pgood = 1'b0;
    #500 pgood = 1'b1;
    end_case();

    // trim must hold after READY while the load moves and the comparator is off
    begin_case("load steps after READY", 120.0, -1.0);
    @(posedge clk) #20;
    en = 1'b1;
    pgood = 1'b1;
    wait_edges(READY_EDGE + 2);
    for (int step = 0; step < 10; step++) begin
      #20 error_mv = uniform(-400.0, 400.0);
      repeat (20) @(posedge clk);
    end
    error_mv = 120.0;
    end_case(220);

    $display("READY on edge %0d", READY_EDGE);
    $display("checked %0d cases", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
