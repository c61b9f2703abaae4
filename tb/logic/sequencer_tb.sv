`timescale 1ps/1fs

module sequencer_tb;

  localparam int PERIOD = 5000;        // 200 MHz
  localparam realtime SETTLE = 0.001;  // model settles 1 fs after an event, checks follow 1 fs later
  localparam int PHASES = 18;
  localparam int SHIFTERS = 5;
  localparam int REPORTED = 20;

  // en edges after a rising clock edge, in ps. An edge at 0 is made by a #0 after the clock
  // edge and one at 5000 by a delay from the edge before. Icarus runs the first after the RTL
  // flops and the second ahead of them, so the synchroniser meets both orders in the time step.
  int phase_ps [PHASES] = '{0, 1, 2, 10, 100, 300, 700, 1000, 1500, 2499, 2500, 2501,
                            3000, 4000, 4990, 4998, 4999, 5000};
  int shifter_ps [SHIFTERS] = '{300, 450, 600, 800, 1000};  // level shifter delay

  logic clk = 1'b0;
  logic en;  // X until the first clear
  logic [2:0] wake_cycles = 3'd0;
  logic tail2_hold = 1'b0;
  logic tail2_shifted = 1'b0;
  logic tail2_on;
  logic bias_en, tail2_en, ready;
  logic [2:0] caught, missed;

  int shifter_delay = 300;
  int failures = 0;
  int checks = 0;
  int wakes = 0;
  int took_caught = 0;
  int took_missed = 0;
  bit checking = 1'b0;
  bit caught_alive = 1'b1;
  bit missed_alive = 1'b1;
  realtime rise_time = -1.0;

  always #(PERIOD / 2) clk = ~clk;

  // LEVEL SHIFTER
  always @(tail2_en) tail2_shifted <= #(shifter_delay) tail2_en;
  assign tail2_on = tail2_shifted && !tail2_hold;

  sequencer dut (
    .clk(clk), .en(en), .wake_cycles(wake_cycles), .tail2_on(tail2_on),
    .bias_en(bias_en), .tail2_en(tail2_en), .ready(ready)
  );

  sequencer_model #(.SETTLE(SETTLE)) model (
    .clk(clk), .en(en), .wake_cycles(wake_cycles), .tail2_on(tail2_on),
    .caught(caught), .missed(missed)
  );

  // CHECKER
  // An en rise on a clock edge may be seen at that edge or at the next one. The DUT must
  // then follow one of the two expected sequences throughout until en falls again.
  always @(posedge en) rise_time = $realtime;

  task automatic check(realtime event_time);
    logic [2:0] observed;
    bit caught_fits, missed_fits;
    observed = {bias_en, tail2_en, ready};
    if (rise_time == event_time) begin
      caught_alive = 1'b1;
      missed_alive = 1'b1;
    end
    caught_fits = caught_alive && observed === caught;
    missed_fits = missed_alive && observed === missed;
    checks++;
    if (caught_fits || missed_fits) begin
      caught_alive = caught_fits;
      missed_alive = missed_fits;
    end else begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch at %0.3f ns: wake_cycles %0d, {bias_en, tail2_en, ready} %b, expected %b or %b",
                 event_time / 1000.0, wake_cycles, observed, caught, missed);
    end
    if (en !== 1'b1) begin
      if (caught_alive && !missed_alive) took_caught++;
      if (missed_alive && !caught_alive) took_missed++;
      caught_alive = 1'b1;
      missed_alive = 1'b1;
    end
  endtask

  initial forever begin
    realtime event_time;
    @(clk or en or tail2_on);
    event_time = $realtime;
    #(2 * SETTLE);
    if (checking) check(event_time);
  end

  // STIMULUS HELPERS
  task automatic next_edge();
    realtime start;
    start = $realtime;
    do @(posedge clk); while ($realtime == start);
  endtask

  task automatic at_phase(int phase);
    next_edge();
    #(phase);
  endtask

  function automatic int wait_cycles(int cycles);
    return (cycles == 0) ? 1 : cycles;
  endfunction

  // STIMULUS
  initial begin
    #100 en = 1'b0;
    repeat (3) next_edge();
    checking = 1'b1;

    // en raised and dropped at every phase, from before the synchroniser to well into ready
    for (int cycles = 0; cycles < 8; cycles++) begin
      wake_cycles = cycles;
      for (int rise = 0; rise < PHASES; rise++) begin
        repeat (3) next_edge();
        shifter_delay = shifter_ps[rise % SHIFTERS];
        for (int held = 0; held <= wait_cycles(cycles) + 4; held++)
          for (int fall = 0; fall < PHASES; fall++)
            for (int low = 0; low < 2; low++) begin
              at_phase(phase_ps[rise]);
              en = 1'b1;
              wakes++;
              repeat (held) next_edge();
              at_phase(phase_ps[fall]);
              en = 1'b0;
              repeat (3 * low) next_edge();
            end
      end
    end

    // tail2_on held low after tail2_en, then released, lost and held again as en falls
    for (int cycles = 0; cycles < 8; cycles++) begin
      wake_cycles = cycles;
      for (int rise = 0; rise < PHASES; rise++)
        for (int returned = 0; returned < PHASES; returned++) begin
          repeat (3) next_edge();
          shifter_delay = shifter_ps[returned % SHIFTERS];
          tail2_hold = 1'b1;
          at_phase(phase_ps[rise]);
          en = 1'b1;
          wakes++;
          repeat (wait_cycles(cycles) + 4) next_edge();
          at_phase(phase_ps[returned]);
          tail2_hold = 1'b0;
          repeat (2) next_edge();
          at_phase(phase_ps[returned]);
          tail2_hold = 1'b1;
          next_edge();
          at_phase(phase_ps[rise]);
          en = 1'b0;
          repeat (2) next_edge();
          tail2_hold = 1'b0;
        end
    end

    repeat (3) next_edge();
    $display("%0d checks over %0d wakes", checks, wakes);
    $display("en rises on a clock edge seen at that edge: %0d, at the next edge: %0d", took_caught, took_missed);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
