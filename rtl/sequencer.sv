// Wake-up sequencer that enables the bias, then steers tail 2 in and raises ready once it is in.
module sequencer (
  input  logic       clk,
  input  logic       en,           // asynchronous, low clears every flop
  input  logic [2:0] wake_cycles,  // static, 0 acts as 1
  input  logic       tail2_on,     // tail2_en back from the vcca domain
  output logic       bias_en,
  output logic       tail2_en,
  output logic       ready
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
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count    <= 3'd0;
      tail2_en <= 1'b0;
    end else if (bias_en && !tail2_en) begin
      count    <= count + 3'd1;
      tail2_en <= ({1'b0, count} + 4'd1) >= {1'b0, wake_cycles};
    end
  end

  // READY
  // ready waits for tail2_en to come back through the level shifter, so a trigger
  // after ready always finds tail 2 steered in, and no trigger before it finds pair 2
  // carrying current; en low still drops it at once.
  assign ready = tail2_en & tail2_on;

endmodule
