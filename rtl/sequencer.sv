// Wake-up sequencer that enables the bias, waits for bias good, then steers tail 2 in and raises ready.
module sequencer (
  input  logic       clk,
  input  logic       en,           // asynchronous, low clears every flop and stops the clock
  input  logic [2:0] wake_cycles,  // static, 0 acts as 1
  input  logic       bias_good,    // asynchronous, from the vcca side
  input  logic       tail2_on,     // finished tail 2 handover, from the vcca side
  output logic       bias_en,
  output logic       tail2_en,
  output logic       ready
);

  logic       gclk;
  logic [1:0] en_sync;
  logic [1:0] good_sync;
  logic       good;
  logic [2:0] count;

  // CLOCK GATE
  // The gated clock is held high while en is low, so that every rising edge it gives is one
  // of clk's. A rise of en at any phase yields at worst a short low pulse ahead of a full clk
  // edge, and only the two synchroniser first stages can then take a new value. The kit cell
  // is instantiated because synthesis would otherwise merge the inverter and put clk on the
  // inverted input of a nand2b, whose internal inverter toggles in sleep.
  sg13g2_or2_1 clock_gate (.A(clk), .B(~en), .X(gclk));

  // EN SYNCHRONISER
  always_ff @(posedge gclk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end

  assign bias_en = en_sync[1];

  // BIAS GOOD SYNCHRONISER
  always_ff @(posedge gclk or negedge en) begin
    if (!en) good_sync <= 2'b00;
    else     good_sync <= {good_sync[0], bias_good};
  end

  assign good = good_sync[1];

  // WAKE COUNTER
  // A drop of bias good restarts the count and takes tail 2 out again.
  always_ff @(posedge gclk or negedge en) begin
    if (!en) begin
      count    <= 3'd0;
      tail2_en <= 1'b0;
    end else if (!(bias_en && good)) begin
      count    <= 3'd0;
      tail2_en <= 1'b0;
    end else if (!tail2_en) begin
      count    <= count + 3'd1;
      tail2_en <= ({1'b0, count} + 4'd1) >= {1'b0, wake_cycles};
    end
  end

  // READY
  // ready waits for tail2_on, the finished handover reported from the vcca side, so that no
  // trigger before it finds pair 2 carrying current. en low still drops it at once.
  assign ready = tail2_en & tail2_on;

endmodule
