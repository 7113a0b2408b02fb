// ----------------------------------------------------------------------
// saulock_sar.sv  tank calibration by successive approximation
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module saulock_sar (
  input  logic       clk,
  input  logic       en,
  input  logic       por_n,
  input  logic       q1,
  input  logic       q2,
  input  logic       osc,
  output logic [4:0] code,
  output logic       inj_en,
  output logic       rf_en,
  output logic       win,
  output logic       clr,
  output logic       cal_done
);

  // ----------------------------------------------------------------------
  // Sequence constants
  // ----------------------------------------------------------------------

  localparam logic [5:0] StartClocks  = 6'd16;
  localparam logic [5:0] LongWindow   = 6'd32;
  localparam logic [5:0] ShortWindow  = 6'd8;
  localparam logic [5:0] LockOpen     = 6'd10;   // 8 clocks of injection first
  localparam logic [3:0] LastCheck    = 4'd15;   // 16 short windows
  localparam logic [3:0] LastRepeat   = 4'd4;    // first step run at most 5 times

  localparam logic [7:0] CountCentre  = 8'd128;
  localparam logic [7:0] CountRunning = 8'd24;
  localparam logic [7:0] CountFirst   = 8'd96;
  localparam logic [7:0] CountSlow    = 8'd127;
  localparam logic [7:0] CountFast    = 8'd129;
  localparam logic [8:0] CarrierGap   = 9'd10;

  localparam logic [4:0] FirstTrial   = 5'b10000;

  // ----------------------------------------------------------------------
  // Reset synchroniser
  // ----------------------------------------------------------------------

  // en low and the power-on reset both clear the synchroniser. A glitch
  // of their AND, with en rising as por_n falls, can only release the
  // clear for a moment, and the release still needs two clk edges.
  logic [1:0] sync;
  logic       enable;
  logic       reset_n;

  assign enable = en & por_n;

  always_ff @(posedge clk or negedge enable)
    if (!enable) sync <= 2'b00;
    else         sync <= {sync[0], 1'b1};

  assign reset_n = sync[1];

  // ----------------------------------------------------------------------
  // Oscillator cycle count
  // ----------------------------------------------------------------------

  // The periods register runs on the falling edge of q2, which is held low
  // while clr is high, so only an asynchronous clear can reach it.
  logic [5:0] periods;
  logic [7:0] count;

  always_ff @(negedge q2 or posedge clr)
    if (clr)                     periods <= '0;
    else if (periods != 6'h3f)   periods <= periods + 6'd1;

  // Read only two clocks after win has fallen, when q1 and q2 are static.
  assign count = {periods, q2, q1};

  // ----------------------------------------------------------------------
  // Tank phase at the clock's edges
  // ----------------------------------------------------------------------

  // The clock's edges fall on carrier edges, missed ones or not, so a
  // locked tank shows the same phase at each of them: osc (the tank's
  // square wave) and q1 (its count parity) each sample the same value.
  // A slip, or a tank that only matches the clock's average rate, moves
  // both. Each is sampled through two flops, and a tank phase inside one
  // sampler's aperture can only flip that one, since q1 switches a
  // prescaler delay after osc.
  logic [1:0] osc_sample;
  logic [1:0] parity_sample;
  logic       osc_moved;
  logic       parity_moved;

  // ----------------------------------------------------------------------
  // Sequencer
  // ----------------------------------------------------------------------

  typedef enum logic [2:0] {Start, Check, Search, Lock, Done} state_t;

  state_t     state;
  logic [5:0] phase;
  logic [4:0] trial;
  logic [3:0] tries;
  logic       again;
  logic       retry;
  logic       absent;
  logic       lost;
  logic       locked;
  logic       discard;
  logic       restart;
  logic [5:0] reference;
  logic [5:0] open;
  logic [5:0] close;

  // Window events, by the phase that the clk edge ends
  //   1           clr low
  //   open        win high, at 2, or after 8 clocks of injection in Lock
  //   close       win low, after exactly the window length
  //   close + 2   count read, trial bit kept or dropped
  //   close + 3   clr high, next trial bit, phase back to 0
  assign open  = (state == Lock) ? LockOpen : 6'd2;
  assign close = open + ((state == Check) ? ShortWindow : LongWindow);

  // Short windows repeat until the oscillator is seen running, and the
  // first step repeats while its count is too low for any code.
  assign retry = (state == Check)
               ? (count < CountRunning) && (tries != LastCheck)
               : (state == Search) && (trial == FirstTrial) && (count < CountFirst) && (tries != LastRepeat);

  // The logic's clock stops with the carrier, while the oscillator's
  // count runs on and saturates. A count above any code's, 64 in a check
  // window and 192 in a long one, marks a window that the carrier's loss
  // left open, and the same window is counted again.
  assign lost = (state == Check) ? (count[7:6] != 2'b00) : (count[7:6] == 2'b11);

  // Locked, the tank runs exactly 128 cycles in the window and holds its
  // phase at the clock's edges. One count more or less is accepted,
  // because win's rise and fall reach the oscillator's gate with
  // different delays.
  assign locked = (count >= CountSlow) && (count <= CountFast) && !(osc_moved && parity_moved);

  // Carrier test. The check windows run at code 0 and the first step at
  // code 16, some 13% lower. Against a real carrier the first step reads
  // at least 14 below four times the last check count. A clock squared
  // from the tank's own leak at rf_in counts the tank against itself, the
  // two agree within 5, and the search starts again. A check count of 63,
  // the tank at twice the clock, can only come from a carrier.
  assign absent = (state == Search) && (trial == FirstTrial) && !retry && !lost && (reference != 6'h3f)
               && ({1'b0, count} + CarrierGap > {1'b0, reference, 2'b00});

  // Written at every check window's read before the search can use it,
  // so it needs no reset.
  always_ff @(posedge clk)
    if (state == Check && phase == close + 6'd2 && !lost)
      reference <= count[5:0];

  // Compared in the lock window from four clocks after win rises, when q1
  // toggles, to its end; cleared at win's rise.
  always_ff @(posedge clk) begin
    osc_sample    <= {osc_sample[0], osc};
    parity_sample <= {parity_sample[0], q1};
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      osc_moved    <= 1'b0;
      parity_moved <= 1'b0;
    end else if (phase == open) begin
      osc_moved    <= 1'b0;
      parity_moved <= 1'b0;
    end else if (state == Lock && win && phase > open + 6'd4) begin
      if (osc_sample[1] != osc_sample[0])       osc_moved    <= 1'b1;
      if (parity_sample[1] != parity_sample[0]) parity_moved <= 1'b1;
    end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state    <= Start;
      phase    <= '0;
      trial    <= FirstTrial;
      tries    <= '0;
      again    <= 1'b0;
      discard  <= 1'b0;
      restart  <= 1'b0;
      code     <= '0;
      win      <= 1'b0;
      clr      <= 1'b1;
      inj_en   <= 1'b0;
      rf_en    <= 1'b1;
      cal_done <= 1'b0;
    end else begin
      case (state)

        // start delay
        Start: begin
          phase <= phase + 6'd1;
          if (phase == StartClocks - 6'd1) begin
            state <= Check;
            phase <= '0;
          end
        end

        // windows, short in Check, long in Search and Lock
        Check, Search, Lock: begin
          phase <= phase + 6'd1;

          if (phase == 6'd1)   clr <= 1'b0;
          if (phase == open)   win <= 1'b1;
          if (phase == close)  win <= 1'b0;

          // Read at every clock, so that no phase compare lies on these
          // paths. Only the values of the clock that ends close + 2, when
          // the count is static, act at close + 3.
          discard <= lost;
          again   <= retry && !lost;
          restart <= !lost && (absent || (state == Lock && !locked));
          if (phase == close + 6'd2 && state == Search && !retry && !absent && !lost && count < CountCentre)
            code <= code & ~trial;

          // next window
          if (phase == close + 6'd3) begin
            phase <= '0;
            clr   <= 1'b1;
            if (discard) begin
              // same window again
            end else if (again) begin
              tries <= tries + 4'd1;
            end else if (restart) begin
              state  <= Check;
              tries  <= '0;
              trial  <= FirstTrial;
              code   <= '0;
              inj_en <= 1'b0;
            end else if (state == Check) begin
              state <= Search;
              tries <= '0;
              code  <= FirstTrial;
            end else if (state == Lock) begin
              state    <= Done;
              cal_done <= 1'b1;
              rf_en    <= 1'b0;
            end else if (trial[0]) begin
              state  <= Lock;
              inj_en <= 1'b1;
            end else begin
              trial <= trial >> 1;
              code  <= code | (trial >> 1);
            end
          end
        end

        // Locked: the clock stops on this state's first edge, so nothing
        // may change here. A lock window that reads a slip sends the
        // logic back to the check windows with injection off instead.
        default: ;

      endcase
    end
  end

endmodule
