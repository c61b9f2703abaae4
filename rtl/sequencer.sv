// Wake-up sequencer that enables the bias, then ready (which also steers tail 2 in) after a set count.
module sequencer (
  input  logic       clk,
  input  logic       en,           // asynchronous, low clears every flop
  input  logic [2:0] wake_cycles,  // static, 0 acts as 1
  output logic       bias_en,
  output logic       ready         // also steers tail 2 into pair 2
);

  logic [1:0] sync;
  logic [2:0] count;

  // EN SYNCHRONISER
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  assign bias_en = sync[1];

  // WAKE COUNTER
  // Tail 2 is steered in by ready itself, so no trigger edge can find pair 2
  // carrying tail 2 before ready.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count <= 3'd0;
      ready <= 1'b0;
    end else if (bias_en && !ready) begin
      count <= count + 3'd1;
      ready <= ({1'b0, count} + 4'd1) >= {1'b0, wake_cycles};
    end
  end

endmodule
