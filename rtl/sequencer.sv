// Wake-up sequencer that enables the bias, then tail 2, then ready after a set count.
module sequencer (
  input  logic       clk,
  input  logic       en,           // asynchronous, low clears every flop
  input  logic [2:0] wake_cycles,  // static, 0 acts as 1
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
  // tail2_en leads ready by one clock, so the pair 2 current has settled before
  // a trigger that comes right after ready.
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      count    <= 3'd0;
      tail2_en <= 1'b0;
      ready    <= 1'b0;
    end else if (bias_en && !ready) begin
      count    <= count + 3'd1;
      tail2_en <= ({1'b0, count} + 4'd2) >= {1'b0, wake_cycles};
      ready    <= ({1'b0, count} + 4'd1) >= {1'b0, wake_cycles};
    end
  end

endmodule
