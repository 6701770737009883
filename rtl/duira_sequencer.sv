`timescale 1ns/1ps
// ----------------------------------------------------------------
// duira_sequencer.sv  biphasic pulse sequencer
// ----------------------------------------------------------------

module duira_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [5:0] amp,
  output logic [6:0] code,
  output logic       short,
  output logic       busy,
  output logic       en
);

  // The wake bench gives 11.8 us at the slow corner, against the wake
  // row's 15 us, so the wake phase holds 20 cycles (20 us at 1 MHz).
  localparam int WAKE = 20;

  localparam logic [8:0] WAKE_LAST     = 9'(WAKE - 1);
  localparam logic [8:0] CATHODIC_LAST = 9'd99;
  localparam logic [8:0] GAP_LAST      = 9'd19;
  localparam logic [8:0] ANODIC_LAST   = 9'd99;
  localparam logic [8:0] SHORT_LAST    = 9'd499;

  localparam logic [6:0] CODE_ZERO = 7'd64;

  typedef enum logic [2:0] {IDLE, WAKE_UP, CATHODIC, GAP, ANODIC, SHORTING} phase_t;

  phase_t     phase;
  logic [8:0] count;
  logic [5:0] amp_held;
  logic [1:0] reset_sync;
  logic       core_rst_n;
  logic [1:0] start_sync;
  logic       start_last;
  logic       start_edge;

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

  // phases
  // amp is sampled when the synchronised edge is taken, two cycles after
  // start rises, so the host must hold it steady until then.
  always_ff @(posedge clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      phase    <= IDLE;
      count    <= '0;
      amp_held <= '0;
      code     <= CODE_ZERO;
      short    <= 1'b1;
      busy     <= 1'b0;
      en       <= 1'b0;
    end else begin
      count <= count + 9'd1;

      case (phase)
        IDLE: begin
          count <= '0;
          if (start_edge) begin
            phase    <= WAKE_UP;
            amp_held <= amp;
            busy     <= 1'b1;
            en       <= 1'b1;
          end
        end

        WAKE_UP:
          if (count == WAKE_LAST) begin
            phase <= CATHODIC;
            count <= '0;
            code  <= CODE_ZERO - {1'b0, amp_held};
            short <= 1'b0;
          end

        CATHODIC:
          if (count == CATHODIC_LAST) begin
            phase <= GAP;
            count <= '0;
            code  <= CODE_ZERO;
          end

        GAP:
          if (count == GAP_LAST) begin
            phase <= ANODIC;
            count <= '0;
            code  <= CODE_ZERO + {1'b0, amp_held};
          end

        ANODIC:
          if (count == ANODIC_LAST) begin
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
