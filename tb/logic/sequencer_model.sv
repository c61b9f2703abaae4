`timescale 1ps/1fs

module sequencer_model #(
  parameter realtime SETTLE = 0.001  // after every event of the same time step
) (
  input  logic       clk,
  input  logic       en,
  input  logic [2:0] wake_cycles,
  input  logic       tail2_on,
  output logic [2:0] caught,  // {bias_en, tail2_en, ready} if an en rise on a clock edge is seen at that edge
  output logic [2:0] missed   // the same if it is seen one edge later
);

  realtime clock_time = -1.0;
  realtime rise_time = -1.0;
  realtime event_time;
  int edges_caught = 0;  // rising clock edges since en rose
  int edges_missed = 0;

  always @(posedge clk) clock_time = $realtime;
  always @(posedge en) rise_time = $realtime;

  // OUTPUTS AFTER A NUMBER OF EDGES
  function automatic logic [2:0] outputs(int edges);
    int wait_cycles;
    logic bias, tail2;
    wait_cycles = (wake_cycles == 3'd0) ? 1 : int'(wake_cycles);
    bias  = en && edges >= 2;
    tail2 = en && edges >= 2 + wait_cycles;
    return {bias, tail2, tail2 && tail2_on};
  endfunction

  // EDGE COUNT
  // Every event is handled once its time step is over, so the order of processes
  // within the step does not matter and an en rise on a clock edge is known as such.
  initial begin
    caught = 3'b000;
    missed = 3'b000;
    forever begin
      @(posedge clk or en or tail2_on);
      event_time = $realtime;
      #(SETTLE);
      if (en !== 1'b1) begin
        edges_caught = 0;
        edges_missed = 0;
      end else if (rise_time == event_time) begin
        edges_caught = (clock_time == event_time) ? 1 : 0;
        edges_missed = 0;
      end else if (clock_time == event_time) begin
        edges_caught++;
        edges_missed++;
      end
      caught = outputs(edges_caught);
      missed = outputs(edges_missed);
    end
  end

endmodule
