`timescale 1ps/1fs

module sequencer_reset_tb;

  localparam int PERIOD = 5000;  // 200 MHz
  localparam int SAMPLES = 16;   // half periods sampled in each phase
  localparam int CASES = 5;
  localparam int REPORTED = 20;

  // CASES
  // Case 0 has its clock stopped low at the clear, case 1 stopped high and case 2 running
  // from time zero. Cases 3 and 4 repeat 0 and 2 with tail2_on and wake_cycles unknown.
  localparam bit [CASES-1:0] STOPPED_LOW = 5'b01001;  // case 0 rightmost
  localparam bit [CASES-1:0] STOPPED_HIGH = 5'b00010;
  localparam bit [CASES-1:0] UNKNOWN_INPUTS = 5'b11000;

  logic en;  // X until the clear is applied
  logic clk_low = 1'b0;
  logic clk_high = 1'b1;
  logic clk_free = 1'b0;
  int unknown = 0;
  int samples = 0;
  event sample;

  for (genvar i = 0; i < CASES; i++) begin : cases
    wire clock = STOPPED_LOW[i] ? clk_low : STOPPED_HIGH[i] ? clk_high : clk_free;
    wire [2:0] wake_cycles = UNKNOWN_INPUTS[i] ? 3'bxxx : 3'd3;
    wire tail2_on = UNKNOWN_INPUTS[i] ? 1'bx : 1'b0;
    wire bias_good = UNKNOWN_INPUTS[i] ? 1'bx : 1'b1;
    wire [2:0] observed;  // {bias_en, tail2_en, ready}

    sequencer dut (
      .clk(clock), .en(en), .wake_cycles(wake_cycles), .bias_good(bias_good), .tail2_on(tail2_on),
      .bias_en(observed[2]), .tail2_en(observed[1]), .ready(observed[0])
    );

    always @(sample) begin
      for (int b = 0; b < 3; b++)
        if (observed[b] !== 1'b0 && observed[b] !== 1'b1) begin
          unknown++;
          if (unknown <= REPORTED)
            $display("unknown output at %0.3f ns: case %0d, {bias_en, tail2_en, ready} %b",
                     $realtime / 1000.0, i, observed);
        end
    end
  end

  task automatic take_sample();
    samples++;
    -> sample;
  endtask

  // STIMULUS
  initial begin
    // clk_free runs before the clear, with en and every flop unknown
    repeat (4) #(PERIOD / 2) clk_free = ~clk_free;
    en = 1'b0;
    #1 take_sample();

    // clk_low and clk_high stopped
    repeat (SAMPLES) begin
      #(PERIOD / 2 - 1) clk_free = ~clk_free;
      #1 take_sample();
    end

    // every clock running
    repeat (SAMPLES) begin
      #(PERIOD / 2 - 1);
      clk_low = ~clk_low;
      clk_high = ~clk_high;
      clk_free = ~clk_free;
      #1 take_sample();
    end

    // every clock stopped again, at its own level
    repeat (SAMPLES) #(PERIOD / 2) take_sample();

    #1;
    $display("%0d samples of %0d cases", samples, CASES);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
