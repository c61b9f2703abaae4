`timescale 1ps/1fs

module sequencer_tb;

  localparam int PERIOD = 5000;        // 200 MHz
  localparam realtime SETTLE = 0.001;  // model settles 1 fs after an event, checks follow 1 fs later
  localparam int PHASES = 18;
  localparam int SHIFTERS = 5;
  localparam int DETECTORS = 6;
  localparam int REPORTED = 20;

  // en and bias_good edges after a rising clock edge, in ps. An edge at 0 is made by a #0 after
  // the clock edge and one at 5000 by a delay from the edge before. Icarus runs the first after
  // the RTL flops and the second ahead of them, so each synchroniser meets both orders in the
  // time step. 4990 to 5000 is where the clock gate's low pulse is shortest.
  int phase_ps [PHASES] = '{0, 1, 2, 10, 100, 300, 700, 1000, 1500, 2499, 2500, 2501,
                            3000, 4000, 4990, 4998, 4999, 5000};
  int shifter_ps [SHIFTERS] = '{300, 450, 600, 800, 1000};  // level shifter delay

  // bias good detector: delay of its rise after bias_en and of its fall after bias_en falls
  int good_rise_ps [DETECTORS] = '{1, 2500, 4999, 5000, 7300, 12000};
  int good_fall_ps [DETECTORS] = '{200, 3000, 5000, 20000, 1, 9999};

  logic clk = 1'b0;
  logic en;  // X until the first clear
  logic [2:0] wake_cycles = 3'd0;
  logic tail2_hold = 1'b0;
  logic tail2_shifted = 1'b0;
  logic tail2_on;
  logic good_followed = 1'b0;
  logic good_set = 1'b0;
  logic good_by_hand = 1'b0;
  logic bias_good;
  logic bias_en, tail2_en, ready;

  int shifter_delay = 300;
  int detector = 0;
  int failures = 0;
  int checks = 0;
  int wakes = 0;
  int sleep_edges = 0;
  int took_caught = 0;
  int took_missed = 0;
  int most_states = 0;
  bit checking = 1'b0;
  realtime fall_time = -1.0;

  always #(PERIOD / 2) clk = ~clk;

  // LEVEL SHIFTER
  always @(tail2_en) tail2_shifted <= #(shifter_delay) tail2_en;
  assign tail2_on = tail2_shifted && !tail2_hold;

  // BIAS GOOD DETECTOR
  always @(bias_en)
    good_followed <= #(bias_en ? good_rise_ps[detector] : good_fall_ps[detector]) bias_en;
  assign bias_good = good_by_hand ? good_set : good_followed;

  sequencer dut (
    .clk(clk), .en(en), .wake_cycles(wake_cycles), .bias_good(bias_good), .tail2_on(tail2_on),
    .bias_en(bias_en), .tail2_en(tail2_en), .ready(ready)
  );

  sequencer_model #(.SETTLE(SETTLE)) model (
    .clk(clk), .en(en), .wake_cycles(wake_cycles), .bias_good(bias_good), .tail2_on(tail2_on)
  );

  // CHECKER
  // Outputs are compared after every event. A mismatch with every state that the model
  // still allows is a failure, and the states that differ are dropped.
  task automatic check(realtime event_time);
    logic [2:0] observed;
    observed = {bias_en, tail2_en, ready};
    checks++;
    if (model.size() > most_states) most_states = model.size();
    if (model.allows(observed)) begin
      model.keep(observed);
    end else begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch at %0.3f ns: wake_cycles %0d, bias_good %b, {bias_en, tail2_en, ready} %b",
                 event_time / 1000.0, wake_cycles, bias_good, observed);
    end
  endtask

  initial forever begin
    realtime event_time;
    @(clk or en or tail2_on or bias_good);
    event_time = $realtime;
    #(2 * SETTLE);
    if (checking) check(event_time);
  end

  // The states left at the fall of en tell how an en rise on a clock edge was taken.
  always @(negedge en) begin
    fall_time = $realtime;
    if (checking)
      case (model.wake_taken())
        1: took_caught++;
        2: took_missed++;
        default: ;
      endcase
  end

  // SLEEP CLOCK
  // The gated clock may rise in the time step in which en falls, while the clear holds every
  // flop. Any later rise while en is low is a failure.
  always @(posedge dut.gclk)
    if (checking && en === 1'b0 && $realtime != fall_time) begin
      sleep_edges++;
      failures++;
      if (sleep_edges <= REPORTED)
        $display("gated clock rose in sleep at %0.3f ns", $realtime / 1000.0);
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

    // en raised and dropped at every phase, from before the synchroniser to well into ready,
    // with bias good following bias_en and left high into the next wake by a slow fall
    for (int cycles = 0; cycles < 8; cycles++) begin
      wake_cycles = cycles;
      for (int rise = 0; rise < PHASES; rise++) begin
        repeat (5) next_edge();
        shifter_delay = shifter_ps[rise % SHIFTERS];
        detector = (rise + cycles) % DETECTORS;
        for (int held = 0; held <= wait_cycles(cycles) + 7; held++)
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

    // en high ahead of bias good, which then rises, drops after a number of edges and
    // returns at every phase, before en falls with ready up
    repeat (5) next_edge();
    good_by_hand = 1'b1;
    for (int cycles = 0; cycles < 8; cycles++) begin
      wake_cycles = cycles;
      for (int rise = 0; rise < PHASES; rise++) begin
        shifter_delay = shifter_ps[rise % SHIFTERS];
        for (int held = 0; held <= wait_cycles(cycles) + 4; held++)
          for (int fall = 0; fall < PHASES; fall++)
            for (int gap = 0; gap < 2; gap++) begin
              at_phase(phase_ps[rise]);
              en = 1'b1;
              wakes++;
              repeat ((held + fall) % 4) next_edge();
              at_phase(phase_ps[(rise + fall) % PHASES]);
              good_set = 1'b1;
              repeat (held) next_edge();
              at_phase(phase_ps[fall]);
              good_set = 1'b0;
              repeat (2 * gap) next_edge();
              at_phase(phase_ps[rise]);
              good_set = 1'b1;
              repeat (wait_cycles(cycles) + 4) next_edge();
              at_phase(phase_ps[fall]);
              en = 1'b0;
              next_edge();
              at_phase(phase_ps[rise]);
              good_set = 1'b0;
              next_edge();
            end
      end
    end
    good_by_hand = 1'b0;

    // tail2_on held low after tail2_en, then released, lost and held again as en falls
    for (int cycles = 0; cycles < 8; cycles++) begin
      wake_cycles = cycles;
      for (int rise = 0; rise < PHASES; rise++)
        for (int returned = 0; returned < PHASES; returned++) begin
          repeat (5) next_edge();
          shifter_delay = shifter_ps[returned % SHIFTERS];
          detector = returned % DETECTORS;
          tail2_hold = 1'b1;
          at_phase(phase_ps[rise]);
          en = 1'b1;
          wakes++;
          repeat (wait_cycles(cycles) + 8) next_edge();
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

    repeat (5) next_edge();
    $display("%0d checks over %0d wakes, at most %0d model states", checks, wakes, most_states);
    $display("en rises on a clock edge seen at that edge: %0d, at the next edge: %0d", took_caught, took_missed);
    $display("gated clock edges in sleep: %0d", sleep_edges);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
