`timescale 1ns/1ps
// ----------------------------------------------------------------
// duira_sequencer_reset_tb.sv  sequencer reset from an unknown state
// ----------------------------------------------------------------

module duira_sequencer_reset_tb;

  // Every input and every flop starts unknown.
  logic       clk;
  logic       rst_n;
  logic       start;
  logic [5:0] amp;
  logic [8:0] width;
  logic [7:0] gap;
  logic       anodic_first;
  logic [6:0] code;
  logic       short;
  logic       busy;
  logic       en;

  int output_unknowns = 0;
  int state_unknowns  = 0;
  int probes          = 0;

  duira_sequencer dut (.*);

  // Each probe counts the unknown bits of the outputs and of every state
  // register. An unknown phase reads as idle through the case default, so
  // the outputs alone can look clean while the state is not.
  task automatic probe();
    logic [9:0]  outputs;
    logic [40:0] state;
    outputs = {code, short, busy, en};
    state   = {3'(dut.phase), dut.count, dut.reset_sync, dut.start_sync, dut.start_last, dut.amp_held,
               dut.width_held, dut.gap_held, dut.anodic_first_held};
    probes++;
    foreach (outputs[i])
      if ($isunknown(outputs[i]))
        output_unknowns++;
    foreach (state[i])
      if ($isunknown(state[i]))
        state_unknowns++;
  endtask

  task automatic clock(input int count);
    repeat (count) begin
      #500 clk = 1'b1;
      #1   probe();
      #499 clk = 1'b0;
    end
  endtask

  initial begin
    // reset with the clock stopped and unknown
    #20 rst_n = 1'b0;
    #1  probe();

    // clock and start settle while reset holds
    #100 clk = 1'b0;
    clock(4);
    start = 1'b0;
    clock(2);

    // release between edges, amp and the timing still unknown
    #250 rst_n = 1'b1;
    clock(40);

    $display("reset_probes = %0d", probes);
    $display("reset_output_unknowns = %0d", output_unknowns);
    $display("reset_state_unknowns = %0d", state_unknowns);
    $display("reset_unknowns = %0d", output_unknowns + state_unknowns);
    $finish(0);
  end

endmodule
