`timescale 1ps/1fs

module sequencer_model #(
  parameter realtime SETTLE = 0.001  // after every event of the same time step
) (
  input logic       clk,
  input logic       en,
  input logic [2:0] wake_cycles,
  input logic       bias_good,
  input logic       tail2_on
);

  // An asynchronous input that changes in the time step of a clock edge may be taken at
  // that edge or at the next one. The model keeps every state that such choices allow, and
  // the testbench drops each state whose outputs differ from the sequencer's.
  localparam int SATURATE = 15;
  localparam int WAKE_FREE = 0;    // en did not rise on a clock edge
  localparam int WAKE_CAUGHT = 1;  // it did, and that edge counts
  localparam int WAKE_MISSED = 2;  // it did, and the next edge counts

  typedef struct packed {
    logic [1:0] wake;
    logic [3:0] en_edges;  // rising clock edges since en rose
    logic       good_first;  // bias good as the last two edges took it
    logic       good_second;
    logic [3:0] run;       // edges in a row with bias_en and the synchronised bias good
  } state_t;

  // Icarus keeps no queue of structs, so the states are kept as plain vectors.
  typedef logic [$bits(state_t)-1:0] bits_t;
  bits_t states [$];

  realtime clock_time = -1.0;
  realtime rise_time = -1.0;
  realtime good_time = -1.0;
  realtime step_time = -1.0;
  logic good_before = 1'b0;  // bias_good before this time step

  always @(posedge clk) clock_time = $realtime;
  always @(posedge en) rise_time = $realtime;
  always @(bias_good) good_time = $realtime;

  // EQUATIONS
  function automatic int wait_cycles();
    return (wake_cycles == 3'd0) ? 1 : int'(wake_cycles);
  endfunction

  function automatic logic [2:0] outputs(state_t state);
    logic bias, tail2;
    bias  = en === 1'b1 && state.en_edges >= 2;
    tail2 = en === 1'b1 && state.run >= wait_cycles();
    return {bias, tail2, tail2 && tail2_on === 1'b1};
  endfunction

  function automatic logic [3:0] saturated(logic [3:0] value);
    return (value == SATURATE) ? value : value + 4'd1;
  endfunction

  function automatic state_t clocked(state_t state, logic sample);
    state_t next;
    next = state;
    next.run = (state.en_edges >= 2 && state.good_second) ? saturated(state.run) : 4'd0;
    next.good_second = state.good_first;
    next.good_first = sample;
    next.en_edges = saturated(state.en_edges);
    return next;
  endfunction

  // STATE SET
  bits_t next_states [$];

  function automatic void add_next(state_t state);
    foreach (next_states[i]) if (next_states[i] == bits_t'(state)) return;
    next_states.push_back(bits_t'(state));
  endfunction

  function automatic void clock_all(logic changed);
    state_t state;
    next_states = {};
    foreach (states[i]) begin
      state = states[i];
      add_next(clocked(state, bias_good));
      if (changed) add_next(clocked(state, good_before));
    end
    states = next_states;
  endfunction

  function automatic void restart(logic on_edge, logic changed);
    state_t state;
    state = '0;
    states = {};
    if (!on_edge) begin
      states.push_back(state);
      return;
    end
    state.wake = WAKE_CAUGHT;
    states.push_back(state);
    clock_all(changed);
    state.wake = WAKE_MISSED;
    states.push_back(state);
  endfunction

  // CHECKER INTERFACE
  function automatic bit allows(logic [2:0] observed);
    foreach (states[i]) if (outputs(state_t'(states[i])) === observed) return 1'b1;
    return 1'b0;
  endfunction

  function automatic void keep(logic [2:0] observed);
    next_states = {};
    foreach (states[i]) if (outputs(state_t'(states[i])) === observed) next_states.push_back(states[i]);
    states = next_states;
  endfunction

  // Which choice an en rise on a clock edge took, once the states left agree on it.
  function automatic int wake_taken();
    state_t state;
    int taken;
    taken = -1;
    foreach (states[i]) begin
      state = states[i];
      if (taken >= 0 && state.wake != taken) return WAKE_FREE;
      taken = state.wake;
    end
    return (taken < 0) ? WAKE_FREE : taken;
  endfunction

  function automatic int size();
    return states.size();
  endfunction

  // TIME STEPS
  // Each time step is taken once, after every event in it, so the order of processes within
  // the step does not matter.
  initial begin
    states = {'0};
    forever begin
      @(posedge clk or en or bias_good or tail2_on);
      if ($realtime == step_time) continue;
      step_time = $realtime;
      #(SETTLE);
      if (en !== 1'b1) begin
        states = {'0};
      end else if (rise_time == step_time) begin
        restart(clock_time == step_time, good_time == step_time);
      end else if (clock_time == step_time) begin
        clock_all(good_time == step_time);
      end
      good_before = bias_good;
    end
  end

endmodule
