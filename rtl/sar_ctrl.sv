module sar_ctrl #(
  parameter int T_START = 100,
  parameter int T_STEP  = 40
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

  localparam int CW = $clog2(T_START);

  // en or pgood low clears everything at once, so a short glitch
  // resets the search together with the analog blocks
  logic arm_n;
  assign arm_n = en & pgood;

  logic [1:0] sync;
  always_ff @(posedge clk or negedge arm_n)
    if (!arm_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign en_run = sync[1];

  typedef enum logic [1:0] {IDLE, SETTLE, STEP, DONE} state_t;
  state_t state;
  logic [CW-1:0] count;
  logic [2:0] bit_index;

  always_ff @(posedge clk or negedge arm_n)
    if (!arm_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= 3'd4;
      trim      <= 5'd16;
      strobe    <= 1'b0;
    end else begin
      strobe <= 1'b0;
      case (state)
        IDLE:
          if (en_run) begin
            state <= SETTLE;
            count <= CW'(T_START - 1);
          end

        SETTLE:
          if (count == 0) begin
            state <= STEP;
            count <= CW'(T_STEP - 1);
          end else
            count <= count - 1'b1;

        STEP: begin
          if (count == 1) strobe <= 1'b1;
          if (count == 0) begin
            // keep the bit while the output is not yet negative enough
            trim[bit_index] <= cmp;
            if (bit_index == 0)
              state <= DONE;
            else begin
              trim[bit_index - 1'b1] <= 1'b1;
              bit_index <= bit_index - 1'b1;
              count <= CW'(T_STEP - 1);
            end
          end else
            count <= count - 1'b1;
        end

        default: ;
      endcase
    end

  assign ready   = (state == DONE);
  assign comp_en = (state == SETTLE) | (state == STEP);
  assign sel     = ready ? code : 4'd8;

endmodule
