module sar_ctrl #(
  // CLK cycles from en_run rising to the MSB's strobe, then from each strobe
  // to that of bit n
  // the testbenches and the flow take these defaults, so a retune from
  // measured settling changes them here alone
  parameter int T_START = 95,
  parameter int T_STEP3 = 36,
  parameter int T_STEP2 = 33,
  parameter int T_STEP1 = 27,
  parameter int T_STEP0 = 23
) (
  input  logic       clk,
  input  logic       en,
  input  logic       pgood,
  input  logic [3:0] code,
  input  logic       cmp,
  output logic       en_run,
  output logic [4:0] trim,
  output logic [3:0] sel,
  output logic       strobe,
  output logic       comp_en,
  output logic       ready
);

  function automatic int larger(int a, int b);
    return a > b ? a : b;
  endfunction

  localparam int CW = $clog2(larger(larger(T_START, T_STEP3), larger(larger(T_STEP2, T_STEP1), T_STEP0)) + 1);

  // the strobe is set one cycle before its decision
  if (T_START < 1 || T_STEP3 < 2 || T_STEP2 < 2 || T_STEP1 < 2 || T_STEP0 < 2)
    $error("sar_ctrl: T_START must be at least 1 cycle and every T_STEP at least 2");

  // en or pgood low clears everything at once, so a short glitch
  // resets the search together with the analog blocks
  logic arm_n;
  assign arm_n = en & pgood;

  // the kit's latch-based clock gate holds the registers' clock low while en
  // or pgood is low, so nothing toggles while the rail is off
  logic gclk;
  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(arm_n), .GCLK(gclk));

  logic [1:0] sync;
  always_ff @(posedge gclk or negedge arm_n)
    if (!arm_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign en_run = sync[1];

  // cycles left to the next decision, loaded with the step of the bit after it
  function automatic logic [CW-1:0] step_after(logic [2:0] decided);
    case (decided)
      3'd4:    return CW'(T_STEP3 - 1);
      3'd3:    return CW'(T_STEP2 - 1);
      3'd2:    return CW'(T_STEP1 - 1);
      default: return CW'(T_STEP0 - 1);
    endcase
  endfunction

  logic [CW-1:0] count;
  logic [2:0] bit_index;
  logic done;

  // every register holds its reset value until en_run rises, so only the
  // synchroniser sees the asynchronous release of arm_n
  always_ff @(posedge gclk or negedge arm_n)
    if (!arm_n) begin
      count     <= CW'(T_START);
      bit_index <= 3'd4;
      trim      <= 5'd16;
      strobe    <= 1'b0;
      done      <= 1'b0;
    end else if (en_run && !done) begin
      strobe <= (count == CW'(1));
      count  <= count - 1'b1;
      if (count == 0) begin
        // keep the bit while the output is not yet negative enough
        trim[bit_index] <= cmp;
        if (bit_index == 0)
          done <= 1'b1;
        else begin
          trim[bit_index - 1'b1] <= 1'b1;
          bit_index <= bit_index - 1'b1;
          count <= step_after(bit_index);
        end
      end
    end

  assign ready   = done;
  assign comp_en = en_run & ~done;
  assign sel     = done ? code : 4'd8;

endmodule
