`timescale 1ns/1ps
// ----------------------------------------------------------------
// sequencer_dr7_tb.sv  sequencer stimulus for the DR-7 cases
// ----------------------------------------------------------------

module sequencer_dr7_tb;

  logic       clk          = 1'b0;
  logic       rst_n        = 1'b1;
  logic       start        = 1'b0;
  logic [5:0] amp          = 6'd0;
  logic [6:0] code;
  logic       short;
  logic       busy;
  logic       en;
  int         cycle        = 0;

  // the fixed cycle of the transistor benches
  logic [8:0] width        = 9'd100;
  logic [7:0] gap          = 8'd20;
  logic       anodic_first = 1'b0;

  duira_sequencer dut (.*);

  // clock, 1 MHz
  always #500 clk = ~clk;

  // trace
  // Each rising edge prints one line 1 ns after it, with the inputs that
  // the edge sampled and the outputs that it registered.
  always @(posedge clk) begin
    #1 $display("step %0d %b %b %0d %0d %b %b %b", cycle, rst_n, start, amp, code, short, busy, en);
    cycle++;
  end

  // Inputs move only on falling edges, away from the sampling edge.
  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  task automatic rise(input logic [5:0] level);
    @(negedge clk);
    amp   = level;
    start = 1'b1;
  endtask

  task automatic fall();
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic tap(input logic [5:0] level);
    rise(level);
    idle(2);
    fall();
  endtask

  // Reset is asserted between edges, then probed before the next edge.
  task automatic reset(input int cycles);
    @(negedge clk);
    #200 rst_n = 1'b0;
    #1 $display("probe %0d %b %b %b", code, short, busy, en);
    idle(cycles);
    rst_n = 1'b1;
  endtask

  initial begin
    #10 rst_n = 1'b0;
    #10 $display("probe %0d %b %b %b", code, short, busy, en);
    idle(3);
    rst_n = 1'b1;
    idle(3);

    // start held high
    $display("case start_held");
    rise(6'd40);
    idle(1600);
    fall();
    idle(5);

    // start during a pulse
    $display("case start_during_pulse");
    tap(6'd25);
    idle(7);
    tap(6'd25);
    idle(56);
    tap(6'd25);
    idle(56);
    tap(6'd25);
    idle(56);
    tap(6'd25);
    idle(226);
    tap(6'd25);
    idle(314);
    tap(6'd25);
    idle(7);
    tap(6'd25);
    idle(760);

    // amp changed mid-pulse
    $display("case amp_change");
    rise(6'd63);
    idle(10);
    amp = 6'd0;
    idle(50);
    amp = 6'd10;
    idle(70);
    amp = 6'd20;
    idle(60);
    amp = 6'd33;
    idle(150);
    amp = 6'd5;
    fall();
    idle(450);
    tap(6'd5);
    amp = 6'd60;
    idle(760);

    // reset in every phase
    $display("case reset_phases");
    reset(2);
    idle(5);
    tap(6'd20);
    idle(8);
    reset(3);
    idle(5);
    tap(6'd20);
    idle(67);
    reset(3);
    idle(5);
    tap(6'd20);
    idle(127);
    reset(3);
    idle(5);
    tap(6'd20);
    idle(187);
    reset(3);
    idle(5);
    rise(6'd20);
    idle(470);
    reset(3);
    idle(5);
    fall();
    tap(6'd20);
    idle(736);
    reset(1);
    idle(10);
    rise(6'd20);
    idle(2);
    reset(2);
    idle(5);
    fall();
    idle(5);
    rise(6'd20);
    reset(2);
    idle(10);

    $display("done");
    $finish(0);
  end

endmodule
