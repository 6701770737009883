`timescale 1ns/1ps
// ----------------------------------------------------------------
// duira_sequencer_tb.sv  self-checking sequencer bench
// ----------------------------------------------------------------

module duira_sequencer_tb;

  localparam int WAKE      = 20;
  localparam int SHORT_MIN = 500;
  localparam int WIDTH_MIN = 92;
  localparam int WIDTH_MAX = 511;
  localparam int GAP_MAX   = 255;
  localparam int CODE_ZERO = 64;

  // the fixed cycle that the transistor benches tie
  localparam int WIDTH_TIED = 100;
  localparam int GAP_TIED   = 20;
  localparam int PULSE_TIED = WAKE + 2 * WIDTH_TIED + GAP_TIED + SHORT_MIN;
  localparam int PULSE_MAX  = WAKE + 2 * WIDTH_MAX + GAP_MAX + SHORT_MIN;

  localparam int RANDOM_OPERATIONS = 220;
  localparam int REPORT_LIMIT      = 20;

  logic       clk          = 1'b0;
  logic       rst_n        = 1'b1;
  logic       start        = 1'b0;
  logic [5:0] amp          = 6'd0;
  logic [8:0] width        = 9'(WIDTH_TIED);
  logic [7:0] gap          = 8'(GAP_TIED);
  logic       anodic_first = 1'b0;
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
  // Pulse shape
  // ----------------------------------------------------------------
  // The runs of equal code from the first driven cycle to the end of
  // the short, with empty runs dropped and equal neighbours merged.

  typedef struct packed {
    int   amp;
    int   width;
    int   gap;
    logic anodic_first;
  } shape_t;

  function automatic int pulse_cycles(input shape_t shape);
    return WAKE + 2 * shape.width + shape.gap + SHORT_MIN;
  endfunction

  // as text, each run as CODExLENGTH
  function automatic string expected_runs(input shape_t shape);
    int    first, length;
    int    part_code[4];
    int    part_length[4];
    string text;
    first       = shape.anodic_first ? CODE_ZERO + shape.amp : CODE_ZERO - shape.amp;
    part_code   = '{first, CODE_ZERO, 2 * CODE_ZERO - first, CODE_ZERO};
    part_length = '{shape.width, shape.gap, shape.width, SHORT_MIN};
    text   = "";
    length = 0;
    for (int i = 0; i < 4; i++) begin
      length += part_length[i];
      if (length != 0 && (i == 3 || part_code[i + 1] != part_code[i])) begin
        text   = {text, $sformatf(" %0dx%0d", part_code[i], length)};
        length = 0;
      end
    end
    return text;
  endfunction

  // ----------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------
  // The core acts from the third edge that samples rst_n high. A rise
  // of start sampled at one edge is taken two edges later, if the core
  // was active at the edge before the rise too, and starts a pulse if
  // width is at least WIDTH_MIN at that edge. Offset counts the cycles
  // of a running pulse from the wake phase, and is -1 in idle and reset.
  // en stays high for one cycle of the short.

  int         awake       = 0;
  int         steady      = 0;
  logic [3:0] samples     = 4'b1111;
  int         offset      = -1;
  shape_t     model_shape = '{0, WIDTH_TIED, GAP_TIED, 1'b0};
  int         model_code  = CODE_ZERO;
  logic       model_short = 1'b1;
  logic       model_busy  = 1'b0;
  logic       model_en    = 1'b0;

  function automatic void model_outputs();
    int driven, length, first;
    driven      = offset - WAKE;
    length      = 2 * model_shape.width + model_shape.gap;
    first       = model_shape.anodic_first ? CODE_ZERO + model_shape.amp : CODE_ZERO - model_shape.amp;
    model_code  = CODE_ZERO;
    model_short = 1'b1;
    model_busy  = offset >= 0;
    model_en    = offset >= 0 && offset < WAKE + length + 1;
    if (driven >= 0 && driven < length) begin
      model_short = 1'b0;
      if (driven < model_shape.width)
        model_code = first;
      else if (driven >= model_shape.width + model_shape.gap)
        model_code = 2 * CODE_ZERO - first;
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
          if (offset == pulse_cycles(model_shape))
            offset = -1;
        end else if (steady >= 4 && samples[2] && !samples[3] && width >= WIDTH_MIN) begin
          offset      = 0;
          model_shape = '{amp, width, gap, anodic_first};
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
  // short held under busy and the cycles with en high. The shape that
  // it is judged against is the one the model latched; the stimulus
  // cases check the last pulse against the inputs they applied.

  int         pulses_started = 0;
  string      runs          = "";
  string      last_runs     = "";
  int         run_code      = -1;
  int         run_length    = 0;
  shape_t     shape;
  logic       in_pulse      = 1'b0;
  logic       pulse_cut     = 1'b0;
  int         wake_cycles   = 0;
  int         driven_cycles = 0;
  int         short_cycles  = 0;
  int         en_cycles     = 0;
  logic       en_fell       = 1'b0;
  int         pulses_whole  = 0;
  int         gapless_whole = 0;
  int         anodic_whole  = 0;
  int         narrowest     = WIDTH_MAX;
  int         widest        = 0;
  logic [5:0] reset_hits    = '0;

  task automatic judge_pulse();
    string expected;
    int    driven;
    pulses_whole++;
    driven = 2 * shape.width + shape.gap;
    if (wake_cycles != WAKE)
      fail($sformatf("short opened %0d cycles after busy rose, expected %0d", wake_cycles, WAKE));
    if (driven_cycles != driven)
      fail($sformatf("short open for %0d cycles, expected %0d", driven_cycles, driven));
    if (en_cycles != WAKE + driven + 1)
      fail($sformatf("en high for %0d cycles of a pulse, expected %0d", en_cycles, WAKE + driven + 1));
    if (short_cycles != SHORT_MIN)
      fail($sformatf("busy held %0d cycles of short, expected %0d", short_cycles, SHORT_MIN));
    if (run_length != 0)
      runs = {runs, $sformatf(" %0dx%0d", run_code, run_length)};
    expected = expected_runs(shape);
    if (runs != expected)
      fail($sformatf("pulse ran%s, expected%s", runs, expected));
    last_runs = runs;
    if (shape.amp != 0) begin
      gapless_whole += shape.gap == 0;
      anodic_whole  += shape.anodic_first;
      narrowest = shape.width < narrowest ? shape.width : narrowest;
      widest    = shape.width > widest ? shape.width : widest;
    end
  endtask

  always @(posedge busy) pulses_started++;

  always @(posedge clk) begin
    #100;
    if (busy === 1'b1 && !in_pulse) begin
      in_pulse      = 1'b1;
      pulse_cut     = 1'b0;
      shape         = model_shape;
      wake_cycles   = 0;
      driven_cycles = 0;
      short_cycles  = 0;
      en_cycles     = 0;
      en_fell       = 1'b0;
      runs          = "";
      run_code      = -1;
      run_length    = 0;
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
        if (run_length != 0 && run_code == code) begin
          run_length++;
        end else begin
          if (run_length != 0)
            runs = {runs, $sformatf(" %0dx%0d", run_code, run_length)};
          run_code   = code;
          run_length = 1;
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
    else if (driven_cycles < shape.width)
      reset_hits[2] = 1'b1;
    else if (driven_cycles < shape.width + shape.gap)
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
      quiet = (busy === 1'b0 && !model_busy && rst_n) ? quiet + 1 : 0;
      waited++;
      if (waited > 3 * PULSE_MAX) begin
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

  // the last whole pulse against the inputs that started it
  task automatic expect_last(input string name, input shape_t given);
    string expected;
    expected = expected_runs(given);
    if (last_runs != expected)
      fail($sformatf("%s ran%s, expected%s", name, last_runs, expected));
  endtask

  task automatic timing(input int phase_width, input int phase_gap, input logic anodic);
    width        = 9'(phase_width);
    gap          = 8'(phase_gap);
    anodic_first = anodic;
  endtask

  task automatic pulse(input int level, input int hold);
    last_runs = "";
    skew();
    amp   = 6'(level);
    skew();
    start = 1'b1;
    cycles(hold);
    start = 1'b0;
  endtask

  task automatic hit_reset(input int length);
    skew();
    rst_n = 1'b0;
    cycles(length);
    rst_n = 1'b1;
  endtask

  // Wait for the cycle in which a pulse reaches offset mark, with the
  // model settled, and move to a random time inside it.
  task automatic reach(input int mark);
    int waited = 0;
    do begin
      @(negedge clk);
      waited++;
      if (waited > PULSE_MAX) begin
        fail($sformatf("no pulse reached cycle %0d", mark));
        return;
      end
    end while (offset < mark);
    #(uniform(1, 499_999) / 1000.0);
  endtask

  task automatic poke();
    start = 1'b1;
    cycles(1);
    start = 1'b0;
  endtask

  // Each input moves to a random value, after the edge that took it.
  task automatic scramble();
    amp          = 6'(uniform(0, 63));
    width        = 9'(uniform(0, WIDTH_MAX));
    gap          = 8'(uniform(0, GAP_MAX));
    anodic_first = 1'(uniform(0, 1));
  endtask

  // ----------------------------------------------------------------
  // DR-7 cases, at the tied timing
  // ----------------------------------------------------------------

  // start held high
  task automatic case_start_held();
    int earlier = pulses_started;
    timing(WIDTH_TIED, GAP_TIED, 1'b0);
    pulse(40, 3 * PULSE_TIED);
    wait_idle();
    expect_pulses("start held high", earlier, 1);
    expect_last("start held high", '{40, WIDTH_TIED, GAP_TIED, 1'b0});
    expect_rest("start held high");
  endtask

  // start during a pulse
  // A rise in the cycle at offset PULSE_TIED - 3 reaches the edge
  // detector on the last busy cycle and is ignored, and one a cycle
  // later starts the next pulse.
  task automatic case_start_during_pulse();
    int earlier = pulses_started;
    int marks[8] = '{10, 60, 130, 190, 420, PULSE_TIED - 9, PULSE_TIED - 6, PULSE_TIED - 3};
    timing(WIDTH_TIED, GAP_TIED, 1'b0);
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
    reach(PULSE_TIED - 2);
    poke();
    wait_idle();
    expect_pulses("start after the last busy cycle", earlier, 2);
    expect_rest("start after the last busy cycle");
  endtask

  // inputs changed mid-pulse
  // Every input moves in the wake, in both phases, in the gap and in the
  // short, and the pulse keeps the shape that its start took.
  task automatic change_inputs(input shape_t given);
    int marks[5];
    marks = '{10, WAKE + given.width / 2, WAKE + given.width + given.gap / 2,
              WAKE + given.width + given.gap + given.width / 2, pulse_cycles(given) - 100};
    timing(given.width, given.gap, given.anodic_first);
    pulse(given.amp, 3);
    foreach (marks[i]) begin
      reach(marks[i]);
      scramble();
    end
    wait_idle();
    expect_last("inputs changed mid-pulse", given);
  endtask

  task automatic case_inputs_change();
    int earlier = pulses_started;
    change_inputs('{63, WIDTH_TIED, GAP_TIED, 1'b0});
    change_inputs('{37, 211, 9, 1'b1});
    change_inputs('{50, 140, 0, 1'b1});
    change_inputs('{12, WIDTH_MIN, 0, 1'b0});
    expect_pulses("inputs changed mid-pulse", earlier, 4);
    expect_rest("inputs changed mid-pulse");
  endtask

  // reset in every phase
  task automatic case_reset_phases();
    int marks[7] = '{-1, 10, 70, 130, 190, 490, PULSE_TIED - 2};
    timing(WIDTH_TIED, GAP_TIED, 1'b0);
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

  // ----------------------------------------------------------------
  // Timing cases
  // ----------------------------------------------------------------

  // A width under WIDTH_MIN starts nothing, and WIDTH_MIN starts a pulse.
  task automatic case_narrow();
    int earlier = pulses_started;
    for (int phase_width = 0; phase_width < WIDTH_MIN; phase_width++) begin
      timing(phase_width, uniform(0, GAP_MAX), 1'(uniform(0, 1)));
      pulse(63, uniform(1, 6));
      for (int n = 0; n < 40; n++) begin
        @(negedge clk);
        if (busy !== 1'b0 || en !== 1'b0 || short !== 1'b1 || code !== 7'(CODE_ZERO))
          fail($sformatf("width %0d moved the channel: code %0d short %b busy %b en %b",
                         phase_width, code, short, busy, en));
      end
    end
    expect_pulses("widths under the shortest", earlier, 0);

    timing(WIDTH_MIN, 0, 1'b1);
    pulse(63, 3);
    wait_idle();
    expect_pulses("the shortest width", earlier, 1);
    expect_last("the shortest width", '{63, WIDTH_MIN, 0, 1'b1});
    expect_rest("the shortest width");
  endtask

  // both ends of width and gap, in both orders
  task automatic case_extremes();
    int widths[3] = '{WIDTH_MIN, WIDTH_TIED, WIDTH_MAX};
    int gaps[3]   = '{0, 1, GAP_MAX};
    foreach (widths[i])
      foreach (gaps[j])
        for (int anodic = 0; anodic < 2; anodic++) begin
          shape_t given;
          given = '{uniform(1, 63), widths[i], gaps[j], 1'(anodic)};
          timing(given.width, given.gap, given.anodic_first);
          pulse(given.amp, uniform(1, 6));
          wait_idle();
          expect_last("extreme timing", given);
        end
    expect_rest("extreme timing");
  endtask

  // random traffic
  // A third of the widths are near the shortest, and a quarter of the
  // gaps are zero.
  task automatic random_timing();
    int phase_width, phase_gap;
    case (uniform(0, 2))
      0:       phase_width = uniform(0, WIDTH_MIN + 6);
      1:       phase_width = uniform(WIDTH_MIN, 140);
      default: phase_width = uniform(0, WIDTH_MAX);
    endcase
    phase_gap = uniform(0, 3) == 0 ? 0 : uniform(0, GAP_MAX);
    timing(phase_width, phase_gap, 1'(uniform(0, 1)));
  endtask

  task automatic case_random();
    for (int n = 0; n < RANDOM_OPERATIONS; n++) begin
      random_timing();
      case (uniform(0, 6))
        0, 1: begin
          pulse(uniform(0, 63), uniform(1, 6));
          wait_idle();
        end
        2: pulse(uniform(0, 63), uniform(1, 1500));
        3: begin
          pulse(uniform(0, 63), uniform(1, 6));
          cycles(uniform(4, 700));
          scramble();
          cycles(uniform(1, 300));
          random_timing();
          pulse(uniform(0, 63), uniform(1, 20));
        end
        4: begin
          pulse(uniform(0, 63), uniform(1, 6));
          cycles(uniform(0, 800));
          hit_reset(uniform(1, 5));
        end
        5: begin
          pulse(uniform(0, 63), uniform(1, 6));
          cycles(uniform(4, 1200));
          scramble();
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
    case_inputs_change();
    case_reset_phases();
    case_narrow();
    case_extremes();
    case_random();

    if (reset_hits != 6'b111111)
      fail($sformatf("resets hit the phases %b (short, second, gap, first, wake, idle)", reset_hits));
    if (pulses_whole < 80)
      fail($sformatf("only %0d whole pulses were measured", pulses_whole));
    if (gapless_whole < 10 || anodic_whole < 10 || narrowest != WIDTH_MIN || widest != WIDTH_MAX)
      fail($sformatf("whole pulses left timing out: %0d without a gap, %0d anodic first, widths %0d to %0d",
                     gapless_whole, anodic_whole, narrowest, widest));

    $display("pulses_whole = %0d", pulses_whole);
    $display("cycles = %0d", cycle);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
