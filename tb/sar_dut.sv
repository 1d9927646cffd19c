`timescale 1ns/10ps

// the synthesised netlist has its buses split into single-bit ports
module sar_dut (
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

`ifdef NETLIST
  sar_ctrl core (
    .clk(clk), .en(en), .pgood(pgood),
    .\code[0] (code[0]), .\code[1] (code[1]), .\code[2] (code[2]), .\code[3] (code[3]),
    .cmp(cmp), .en_run(en_run),
    .\trim[0] (trim[0]), .\trim[1] (trim[1]), .\trim[2] (trim[2]), .\trim[3] (trim[3]),
    .\trim[4] (trim[4]),
    .\sel[0] (sel[0]), .\sel[1] (sel[1]), .\sel[2] (sel[2]), .\sel[3] (sel[3]),
    .strobe(strobe), .comp_en(comp_en), .ready(ready)
  );
`else
  sar_ctrl core (.*);
`endif

endmodule
