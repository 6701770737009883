`timescale 1ns/1ps
// ----------------------------------------------------------------
// duira_sequencer_tb.sv  self-checking sequencer bench
// ----------------------------------------------------------------

module duira_sequencer_tb;

  localparam int WAKE      = 20;
  localparam int CATHODIC  = 100;
  localparam int GAP       = 20;
  localparam int ANODIC    = 100;
  localparam int SHORT_MIN = 500;
  localparam int DRIVEN    = CATHODIC + GAP + ANODIC;
  localparam int AWAKE     = WAKE + DRIVEN + 1;
  localparam int PULSE     = WAKE + DRIVEN + SHORT_MIN;
  localparam int CODE_ZERO = 64;
  localparam int RANDOM_OPERATIONS = 120;
  localparam int REPORT_LIMIT      = 20;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [5:0] amp   = 6'd0;
  logic [6:0] code;
  logic       short;
  logic       busy;
  logic       en;

  integer seed     = 32'h0d01_7a11;
  int     failures = 0;
  int     cycle    = 0;

  duira_sequencer dut (.*);

  // clock, 1 MHz, rising at 500 ns + k us
  always #500 clk = ~clk;
  always @(posedge clk) cycle++;

  // ----------------------------------------------------------------
  // Failure log
  // ----------------------------------------------------------------

  function automatic void fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL at cycle %0d (%0t): %s", cycle, $time, message);
  endfunction

  // ----------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------
  // The core acts from the third edge that samples rst_n high. A rise
  // of start sampled at one edge is taken two edges later, if the core
  // was active at the edge before the rise too. Offset counts the cycles
  // of a running pulse from the wake phase, and is -1 in idle and reset.
  // en stays high for one cycle of the short.

  int         awake       = 0;
  int         steady      = 0;
  logic [3:0] samples     = 4'b1111;
  int         offset      = -1;
  int         model_amp   = 0;
  int         model_code  = CODE_ZERO;
  logic       model_short = 1'b1;
  logic       model_busy  = 1'b0;
  logic       model_en    = 1'b0;

  function automatic void model_outputs();
    int driven;
    driven      = offset - WAKE;
    model_code  = CODE_ZERO;
    model_short = 1'b1;
    model_busy  = offset >= 0;
    model_en    = offset >= 0 && offset < AWAKE;
    if (driven >= 0 && driven < DRIVEN) begin
      model_short = 1'b0;
      if (driven < CATHODIC)
        model_code = CODE_ZERO - model_amp;
      else if (driven >= CATHODIC + GAP)
        model_code = CODE_ZERO + model_amp;
    end
  endfunction

  function automatic void model_reset();
    awake  = 0;
    steady = 0;
    offset = -1;
    model_outputs();
  endfunction

  always @(negedge rst_n) model_reset();

  always @(posedge clk) begin
    if (!rst_n) begin
      model_reset();
    end else begin
      awake   = awake + 1;
      samples = {samples[2:0], start};
      if (awake < 3) begin
        steady = 0;
        offset = -1;
      end else begin
        steady = steady + 1;
        if (offset >= 0) begin
          offset = offset + 1;
          if (offset == PULSE)
            offset = -1;
        end else if (steady >= 4 && samples[2] && !samples[3]) begin
          offset    = 0;
          model_amp = amp;
        end
      end
      model_outputs();
    end
  end

  // ----------------------------------------------------------------
  // Output checks
  // ----------------------------------------------------------------

  task automatic compare(input string when);
    if (code !== 7'(model_code) || short !== model_short || busy !== model_busy || en !== model_en)
      fail($sformatf("%s: code %0d short %b busy %b en %b, expected code %0d short %b busy %b en %b",
                     when, code, short, busy, en, model_code, model_short, model_busy, model_en));
  endtask

  always @(posedge clk) #100 compare("after the edge");
  always @(negedge rst_n) #1 compare("in reset");

  // ----------------------------------------------------------------
  // Phase monitor
  // ----------------------------------------------------------------
  // Each whole pulse is measured from the outputs alone: the wake before
  // the short opens, the run of each code, the cycles to the short, the
  // short held under busy and the cycles with en high.

  int         pulses_started = 0;
  int         run_code   [$];
  int         run_length [$];
  logic       in_pulse      = 1'b0;
  logic       pulse_cut     = 1'b0;
  int         wake_cycles   = 0;
  int         driven_cycles = 0;
  int         short_cycles  = 0;
  int         en_cycles     = 0;
  logic       en_fell       = 1'b0;
  int         pulses_whole  = 0;
  logic [5:0] reset_hits    = '0;

  task automatic judge_pulse();
    int first, last;
    pulses_whole++;
    if (wake_cycles != WAKE)
      fail($sformatf("short opened %0d cycles after busy rose, expected %0d", wake_cycles, WAKE));
    if (driven_cycles != DRIVEN)
      fail($sformatf("short open for %0d cycles, expected %0d", driven_cycles, DRIVEN));
    if (en_cycles != AWAKE)
      fail($sformatf("en high for %0d cycles of a pulse, expected %0d", en_cycles, AWAKE));
    if (short_cycles != SHORT_MIN)
      fail($sformatf("busy held %0d cycles of short, expected %0d", short_cycles, SHORT_MIN));
    first = run_code[0];
    last  = run_code[run_code.size() - 1];
    if (first > CODE_ZERO || last != CODE_ZERO)
      fail($sformatf("pulse began at code %0d and ended at code %0d", first, last));
    if (first == CODE_ZERO) begin
      if (run_code.size() != 1)
        fail($sformatf("pulse of amplitude 0 moved the code %0d times", run_code.size() - 1));
    end else if (run_code.size() != 4) begin
      fail($sformatf("pulse held %0d codes, expected 4", run_code.size()));
    end else begin
      if (run_length[0] != CATHODIC || run_length[1] != GAP || run_length[2] != ANODIC)
        fail($sformatf("phases of %0d, %0d and %0d cycles, expected %0d, %0d and %0d",
                       run_length[0], run_length[1], run_length[2], CATHODIC, GAP, ANODIC));
      if (run_code[1] != CODE_ZERO || run_code[2] != 2 * CODE_ZERO - first)
        fail($sformatf("codes %0d, %0d, %0d in a pulse", first, run_code[1], run_code[2]));
    end
  endtask

  always @(posedge busy) pulses_started++;

  always @(posedge clk) begin
    #100;
    if (busy === 1'b1 && !in_pulse) begin
      in_pulse      = 1'b1;
      pulse_cut     = 1'b0;
      wake_cycles   = 0;
      driven_cycles = 0;
      short_cycles  = 0;
      en_cycles     = 0;
      en_fell       = 1'b0;
      run_code.delete();
      run_length.delete();
    end
    if (in_pulse && busy === 1'b1) begin
      if (en === 1'b1) begin
        en_cycles++;
        if (en_fell)
          fail("en rose again inside a pulse");
      end else begin
        en_fell = 1'b1;
      end

      if (short === 1'b0) begin
        driven_cycles++;
        if (short_cycles != 0)
          fail("short opened again inside a pulse");
      end else if (driven_cycles == 0) begin
        wake_cycles++;
        if (code !== 7'(CODE_ZERO) || en !== 1'b1)
          fail($sformatf("code %0d en %b in the wake phase", code, en));
      end else begin
        short_cycles++;
      end

      if (driven_cycles != 0) begin
        if (run_code.size() != 0 && run_code[run_code.size() - 1] == code) begin
          run_length[run_length.size() - 1]++;
        end else begin
          run_code.push_back(code);
          run_length.push_back(1);
        end
      end
    end else if (in_pulse) begin
      in_pulse = 1'b0;
      if (!pulse_cut)
        judge_pulse();
    end
  end

  // A reset marks the pulse as cut and records the phase that it hit.
  always @(negedge rst_n) begin
    if (!in_pulse)
      reset_hits[0] = 1'b1;
    else if (short_cycles != 0)
      reset_hits[5] = 1'b1;
    else if (driven_cycles == 0)
      reset_hits[1] = 1'b1;
    else if (driven_cycles < CATHODIC)
      reset_hits[2] = 1'b1;
    else if (driven_cycles < CATHODIC + GAP)
      reset_hits[3] = 1'b1;
    else
      reset_hits[4] = 1'b1;
    pulse_cut = in_pulse;
  end

  // ----------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------
  // Inputs change at a random time inside a cycle, never on a rising edge.

  function automatic int uniform(input int low, input int high);
    return low + int'({$random(seed)} % (high - low + 1));
  endfunction

  task automatic skew();
    @(posedge clk);
    #(uniform(1, 999_999) / 1000.0);
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
    #(uniform(1, 999_999) / 1000.0);
  endtask

  // Idle means busy low for more cycles than a start takes to pass the
  // synchroniser.
  task automatic wait_idle();
    int quiet  = 0;
    int waited = 0;
    while (quiet < 5) begin
      @(negedge clk);
      quiet = (busy === 1'b0 && rst_n) ? quiet + 1 : 0;
      waited++;
      if (waited > 3 * PULSE) begin
        fail("busy never fell");
        return;
      end
    end
    #(uniform(1, 499_999) / 1000.0);
  endtask

  task automatic expect_rest(input string name);
    if (code !== 7'(CODE_ZERO) || short !== 1'b1 || busy !== 1'b0 || en !== 1'b0)
      fail($sformatf("%s ended at code %0d short %b busy %b en %b", name, code, short, busy, en));
  endtask

  task automatic expect_pulses(input string name, input int earlier, input int count);
    if (pulses_started - earlier != count)
      fail($sformatf("%s started %0d pulses, expected %0d", name, pulses_started - earlier, count));
  endtask

  task automatic pulse(input int level, input int width);
    skew();
    amp   = 6'(level);
    skew();
    start = 1'b1;
    cycles(width);
    start = 1'b0;
  endtask

  task automatic hit_reset(input int length);
    skew();
    rst_n = 1'b0;
    cycles(length);
    rst_n = 1'b1;
  endtask

  // start held high
  task automatic case_start_held();
    int earlier = pulses_started;
    pulse(40, 3 * PULSE);
    wait_idle();
    expect_pulses("start held high", earlier, 1);
    expect_rest("start held high");
  endtask

  // Wait for the cycle in which a pulse reaches offset mark, with the
  // model settled, and move to a random time inside it.
  task automatic reach(input int mark);
    do @(negedge clk); while (offset < mark);
    #(uniform(1, 499_999) / 1000.0);
  endtask

  task automatic poke();
    start = 1'b1;
    cycles(1);
    start = 1'b0;
  endtask

  // start during a pulse
  // A rise in the cycle at offset PULSE - 3 reaches the edge detector on
  // the last busy cycle and is ignored, and one a cycle later starts the
  // next pulse.
  task automatic case_start_during_pulse();
    int earlier = pulses_started;
    int marks[8] = '{10, 60, 130, 190, 420, PULSE - 9, PULSE - 6, PULSE - 3};
    pulse(25, 3);
    foreach (marks[i]) begin
      reach(marks[i]);
      poke();
    end
    wait_idle();
    expect_pulses("start during a pulse", earlier, 1);
    expect_rest("start during a pulse");

    earlier = pulses_started;
    pulse(25, 3);
    reach(PULSE - 2);
    poke();
    wait_idle();
    expect_pulses("start after the last busy cycle", earlier, 2);
    expect_rest("start after the last busy cycle");
  endtask

  // amp changed mid-pulse
  task automatic case_amp_change();
    int earlier = pulses_started;
    pulse(63, 3);
    cycles(10);
    amp = 6'd0;
    cycles(50);
    amp = 6'd10;
    cycles(70);
    amp = 6'd20;
    cycles(60);
    amp = 6'd33;
    wait_idle();
    expect_pulses("amp changed mid-pulse", earlier, 1);
    expect_rest("amp changed mid-pulse");
  endtask

  // reset in every phase
  task automatic case_reset_phases();
    int marks[7] = '{-1, 10, 70, 130, 190, 490, PULSE - 2};
    foreach (marks[i]) begin
      int mark;
      mark = marks[i];
      if (mark >= 0) begin
        pulse(20, 3);
        reach(mark);
      end
      hit_reset(uniform(1, 4));
      cycles(5);
      expect_rest("reset");
    end
    // start held across the release
    skew();
    start = 1'b1;
    hit_reset(2);
    cycles(20);
    start = 1'b0;
    if (busy !== 1'b0)
      fail("start held across a reset release started a pulse");
    wait_idle();
    expect_rest("reset in every phase");
  endtask

  // random traffic
  task automatic case_random();
    for (int n = 0; n < RANDOM_OPERATIONS; n++) begin
      case (uniform(0, 5))
        0, 1: begin
          pulse(uniform(0, 63), uniform(1, 6));
          wait_idle();
        end
        2: pulse(uniform(0, 63), uniform(1, 1500));
        3: begin
          pulse(uniform(0, 63), uniform(1, 6));
          cycles(uniform(4, 700));
          amp = 6'(uniform(0, 63));
          cycles(uniform(1, 300));
          pulse(uniform(0, 63), uniform(1, 20));
        end
        4: begin
          pulse(uniform(0, 63), uniform(1, 6));
          cycles(uniform(0, 800));
          hit_reset(uniform(1, 5));
        end
        default: cycles(uniform(1, 900));
      endcase
    end
    wait_idle();
    expect_rest("random traffic");
  endtask

  // ----------------------------------------------------------------
  // Run
  // ----------------------------------------------------------------

  initial begin
    #10 rst_n = 1'b0;
    cycles(3);
    rst_n = 1'b1;
    cycles(5);
    expect_rest("power-up reset");

    case_start_held();
    case_start_during_pulse();
    case_amp_change();
    case_reset_phases();
    case_random();

    if (reset_hits != 6'b111111)
      fail($sformatf("resets hit the phases %b (short, anodic, gap, cathodic, wake, idle)", reset_hits));
    if (pulses_whole < 40)
      fail($sformatf("only %0d whole pulses were measured", pulses_whole));

    $display("pulses_whole = %0d", pulses_whole);
    $display("cycles = %0d", cycle);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
