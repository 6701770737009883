`timescale 1ns/1ps
// ----------------------------------------------------------------
// duira_sequencer.sv  biphasic pulse sequencer
// ----------------------------------------------------------------

module duira_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] amp,
  input  logic [8:0] width,
  input  logic [7:0] gap,
  input  logic       anodic_first,
  output logic [6:0] code,
  output logic       short,
  output logic       busy,
  output logic       en
);

  // The wake bench gives 11.8 us at the slow corner, against the wake
  // row's 15 us, so the wake phase holds 20 cycles (20 us at 1 MHz).
  localparam int WAKE = 20;

  localparam logic [8:0] WAKE_LAST  = 9'(WAKE - 1);
  localparam logic [8:0] SHORT_LAST = 9'd499;

  localparam logic [6:0] CODE_ZERO = 7'd64;

  // A start with a narrower phase is ignored. From this width the pulse
  // range runs keep the worst of ten mismatch samples of net charge at
  // gap 0 within 3 % at every corner.
  localparam logic [8:0] WIDTH_MIN = 9'd92;

  typedef enum logic [2:0] {IDLE, WAKE_UP, FIRST, GAP, SECOND, SHORTING} phase_t;

  phase_t     phase;
  logic [8:0] count;
  logic [5:0] amp_held;
  logic [8:0] width_held;
  logic [7:0] gap_held;
  logic       anodic_first_held;
  logic [1:0] reset_sync;
  logic       core_rst_n;
  logic [1:0] start_sync;
  logic       start_last;
  logic       start_edge;
  logic       width_done;
  logic       gap_done;
  logic [6:0] code_cathodic;
  logic [6:0] code_anodic;
  logic [6:0] code_first;
  logic [6:0] code_second;

  // reset synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign core_rst_n = reset_sync[1];

  // start synchroniser and edge
  // The chain resets high, so a start held through reset needs a new edge.
  always_ff @(posedge clk or negedge core_rst_n)
    if (!core_rst_n) begin
      start_sync <= 2'b11;
      start_last <= 1'b1;
    end else begin
      start_sync <= {start_sync[0], start};
      start_last <= start_sync[1];
    end

  assign start_edge = start_sync[1] & ~start_last;

  // phase ends and codes
  assign width_done = count == width_held - 9'd1;
  assign gap_done   = count == {1'b0, gap_held} - 9'd1;

  assign code_cathodic = CODE_ZERO - {1'b0, amp_held};
  assign code_anodic   = CODE_ZERO + {1'b0, amp_held};
  assign code_first    = anodic_first_held ? code_anodic : code_cathodic;
  assign code_second   = anodic_first_held ? code_cathodic : code_anodic;

  // phases
  // amp, width, gap and anodic_first are sampled when the synchronised
  // edge is taken, two cycles after start rises, so the host must hold
  // them steady until then.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      phase             <= IDLE;
      count             <= '0;
      amp_held          <= '0;
      width_held        <= '0;
      gap_held          <= '0;
      anodic_first_held <= 1'b0;
      code              <= CODE_ZERO;
      short             <= 1'b1;
      busy              <= 1'b0;
      en                <= 1'b0;
    end else begin
      count <= count + 9'd1;

      case (phase)
        IDLE: begin
          count <= '0;
          if (start_edge && width >= WIDTH_MIN) begin
            phase             <= WAKE_UP;
            amp_held          <= amp;
            width_held        <= width;
            gap_held          <= gap;
            anodic_first_held <= anodic_first;
            busy              <= 1'b1;
            en                <= 1'b1;
          end
        end

        WAKE_UP:
          if (count == WAKE_LAST) begin
            phase <= FIRST;
            count <= '0;
            code  <= code_first;
            short <= 1'b0;
          end

        // With no gap the second phase follows on the next edge.
        FIRST:
          if (width_done) begin
            count <= '0;
            if (gap_held == 8'd0) begin
              phase <= SECOND;
              code  <= code_second;
            end else begin
              phase <= GAP;
              code  <= CODE_ZERO;
            end
          end

        GAP:
          if (gap_done) begin
            phase <= SECOND;
            count <= '0;
            code  <= code_second;
          end

        SECOND:
          if (width_done) begin
            phase <= SHORTING;
            count <= '0;
            code  <= CODE_ZERO;
            short <= 1'b1;
          end

        // The channel goes to standby one edge after SHORT closes, so the
        // short runs with the channel asleep.
        SHORTING: begin
          en <= 1'b0;
          if (count == SHORT_LAST) begin
            phase <= IDLE;
            count <= '0;
            busy  <= 1'b0;
          end
        end

        default: begin
          phase <= IDLE;
          count <= '0;
          code  <= CODE_ZERO;
          short <= 1'b1;
          busy  <= 1'b0;
          en    <= 1'b0;
        end
      endcase
    end
  end

endmodule
