module sequencer (
  input  logic       clk,
  input  logic       en,
  input  logic [2:0] wake_cycles,
  input  logic       bias_good,
  input  logic       tail2_on,
  output logic       bias_en,
  output logic       tail2_en,
  output logic       ready
);
  assign bias_en = en &;
endmodule
