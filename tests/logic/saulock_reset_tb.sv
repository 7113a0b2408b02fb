// ----------------------------------------------------------------------
// saulock_reset_tb.sv  known outputs of the logic after every reset
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

// The calibration logic inside the real-number model, from power-up with
// every register unknown. The logic is first reset in one of three ways,
// chosen by +power_up=MODE:
//   por_en_high  por_n low with en high, released after 300 ns (default)
//   por_en_low   por_n low with en low, released with en still low
//   en_low       por_n high from time 0 and en low, as before por_n
// en is then high through wake-ups with a carrier and without one, and
// it falls and rises again at several moments: before the tank starts,
// in the start delay, mid-window, on a clock edge, on clr's rise, for
// 2 ns only, and after cal_done. por_n is pulsed low mid-window with en
// high and while en is low. From the first reset on, every output of
// saulock_sar (code, inj_en, rf_en, win, clr, cal_done) is sampled on
// every edge of the logic's clock, en and por_n, at the edge and 0.5 ns
// after it, and every 10 ns, and each sample with an X or a Z counts.
// The last line is "unknown_outputs = N". A wait that times out is a
// broken run and is fatal. Compiled with EXIT_ON_FAILURE defined, N > 0
// ends the run with a non-zero exit status.
//
// The parameter file is +params=FILE, else PARAMS_DIR/saulock_tt.txt
// (PARAMS_DIR is model/params from the project's root unless defined).
// With GATE_LEVEL defined the logic is the synthesised netlist; the
// test reads only the logic's ports, so it runs the same on both.

`ifndef PARAMS_DIR
  `define PARAMS_DIR "model/params"
`endif

module saulock_reset_tb;

  logic       en;
  logic       por_n;
  wire        clk_out, cal_done, inj_en, rf_en, win, clr, clk;
  wire  [4:0] code;

  saulock_model model (.*);

  // ----------------------------------------------------------------------
  // Samples
  // ----------------------------------------------------------------------

  bit     checking = 1'b0;
  integer samples  = 0;
  integer unknowns = 0;
  string  moment   = "power-up";

  // Icarus gives $isunknown of a concatenation as 1, so a reduction is
  // used; a Z in any bit makes it X too.
  task automatic sample(input string edge_name);
    samples = samples + 1;
    if ((^{code, inj_en, rf_en, win, clr, cal_done}) === 1'bx) begin
      unknowns = unknowns + 1;
      if (unknowns <= 20)
        $display("  unknown at %0.3f ns (%s, %s): code %b, inj_en %b, rf_en %b, win %b, clr %b, cal_done %b",
                 $realtime, moment, edge_name, code, inj_en, rf_en, win, clr, cal_done);
    end
  endtask

  always @(posedge clk or negedge clk or posedge en or negedge en or posedge por_n or negedge por_n)
    if (checking) begin
      sample("at an edge");
      fork
        begin
          #0.5;
          sample("0.5 ns after an edge");
        end
      join_none
    end

  // The clock stops while por_n or en is low, so the outputs are also
  // sampled on a fixed tick.
  initial forever begin
    #10;
    if (checking) sample("on the 10 ns tick");
  end

  // ----------------------------------------------------------------------
  // Steps
  // ----------------------------------------------------------------------

  typedef enum {CalDone, Win, Clr, Clk} watched_t;

  function automatic logic level_of(input watched_t which);
    case (which)
      CalDone: return cal_done;
      Win:     return win;
      Clr:     return clr;
      default: return clk;
    endcase
  endfunction

  // Waits until the output is at level; fatal after limit ns.
  task automatic await(input watched_t which, input logic level, input real limit);
    fork
      while (level_of(which) !== level) @(cal_done or win or clr or clk);
      #(limit);
    join_any
    disable fork;
    if (level_of(which) !== level)
      $fatal(1, "saulock_reset_tb: %s did not reach %b within %0.0f ns (%s)", which.name(), level, limit, moment);
  endtask

  // en falls now, for gap ns, and rises again with the carrier's phase 0
  task automatic drop(input string name, input real gap);
    moment = name;
    en = 1'b0;
    #(gap);
    model.set_origin($realtime);
    en = 1'b1;
  endtask

  // por_n falls now for gap ns, with en as it is
  task automatic pulse(input string name, input real gap);
    moment = name;
    por_n = 1'b0;
    #(gap);
    model.set_origin($realtime);
    por_n = 1'b1;
  endtask

  integer clocks;

  // en or por_n low for 30 ns mid check window, then mid search window
  task automatic mid_windows(input bit use_por);
    string what;
    what = use_por ? "por_n pulse with en high" : "en falls";
    await(Win, 1'b1, 2000.0);
    #10;
    if (use_por) pulse({what, " mid check window"}, 30.0);
    else         drop({what, " mid check window"}, 30.0);
    for (clocks = 0; clocks < 3; clocks = clocks + 1) begin
      await(Win, 1'b1, 2000.0);
      await(Win, 1'b0, 2000.0);
    end
    await(Win, 1'b1, 2000.0);
    #60;
    if (use_por) pulse({what, " mid search window"}, 30.0);
    else         drop({what, " mid search window"}, 30.0);
  endtask

  initial begin
    string params;
    string power_up;

    if (!$value$plusargs("params=%s", params)) params = {`PARAMS_DIR, "/saulock_tt.txt"};
    if (!$value$plusargs("power_up=%s", power_up)) power_up = "por_en_high";
    if (power_up != "por_en_high" && power_up != "por_en_low" && power_up != "en_low")
      $fatal(1, "saulock_reset_tb: +power_up=%s is not por_en_high, por_en_low or en_low", power_up);
    model.load_params(params);
    model.set_carrier(915e6, 150.0);
    model.switch_carrier(1'b1);
    $display("parameter file: %s, power-up %s", params, power_up);

    // power-up: en, por_n and every register of the logic unknown
    en    = 1'bx;
    por_n = 1'bx;
    #1;
    $display("power-up: code %b, inj_en %b, rf_en %b, win %b, clr %b, cal_done %b",
             code, inj_en, rf_en, win, clr, cal_done);

    // the first reset; from here on every sample counts
    moment = {"first reset, ", power_up};
    if (power_up == "por_en_high") begin
      en    = 1'b1;
      por_n = 1'b0;
    end else if (power_up == "por_en_low") begin
      en    = 1'b0;
      por_n = 1'b0;
    end else begin
      en    = 1'b0;
      por_n = 1'b1;
    end
    #0.5;
    checking = 1'b1;
    sample("0.5 ns after the first reset");
    #300;

    // a whole wake-up with a carrier, from por_n's rise or en's
    if (power_up == "por_en_high") begin
      pulse("first wake-up, por_n rises with en high", 0.0);
    end else begin
      if (power_up == "por_en_low") begin
        moment = "por_n rises with en low";
        por_n = 1'b1;
        #100;
      end
      drop("first wake-up", 0.0);
    end
    await(CalDone, 1'b1, 4000.0);
    #200;

    // after cal_done, then before the tank starts
    drop("en falls 200 ns after cal_done", 100.0);
    #10;
    drop("en falls 10 ns after rising, before the tank starts", 20.0);

    // in the start delay
    for (clocks = 0; clocks < 8; clocks = clocks + 1) begin
      await(Clk, 1'b1, 100.0);
      await(Clk, 1'b0, 100.0);
    end
    drop("en falls in the start delay", 30.0);

    // mid-window, in a check window and in the search
    mid_windows(1'b0);

    // on a rising clock edge, in the same instant
    for (clocks = 0; clocks < 40; clocks = clocks + 1) begin
      await(Clk, 1'b0, 100.0);
      await(Clk, 1'b1, 100.0);
    end
    drop("en falls on a rising clock edge", 2.0);

    // on clr's rise at the end of a window, in the same instant
    await(Clr, 1'b0, 2000.0);
    await(Clr, 1'b1, 2000.0);
    drop("en falls as clr rises", 2.0);

    // low for 2 ns only, mid-window
    await(Win, 1'b1, 2000.0);
    #5;
    drop("en low for 2 ns mid-window", 2.0);

    // after cal_done, at once and later
    await(CalDone, 1'b1, 4000.0);
    drop("en falls as cal_done rises", 50.0);
    await(CalDone, 1'b1, 4000.0);
    #100;

    // por_n pulses with en high, mid check window and mid search window
    pulse("por_n pulse with en high after cal_done", 30.0);
    mid_windows(1'b1);
    await(CalDone, 1'b1, 4000.0);
    #100;

    // por_n pulse while en is low, then en low across por_n's rise
    moment = "en falls before a por_n pulse";
    en = 1'b0;
    #50;
    pulse("por_n pulse while en is low", 30.0);
    #50;
    drop("en rises after a por_n pulse", 0.0);
    await(CalDone, 1'b1, 4000.0);
    #100;

    // por_n falls with en, and en rises while por_n is still low
    moment = "por_n and en fall together";
    en    = 1'b0;
    por_n = 1'b0;
    #50;
    moment = "en rises while por_n is low";
    en = 1'b1;
    #200;
    pulse("por_n rises last", 0.0);
    await(CalDone, 1'b1, 4000.0);
    #100;

    // Without a carrier the logic runs on the leak when it is above the
    // slicer's threshold, else not at all; en falls mid-search.
    model.switch_carrier(1'b0);
    drop("en falls, no carrier from here", 50.0);
    #1000;
    drop("en falls 1 us after rising without a carrier", 20.0);
    #1000;

    // the carrier comes back, and the logic calibrates
    model.switch_carrier(1'b1);
    drop("en falls, the carrier back from here", 50.0);
    await(CalDone, 1'b1, 4000.0);
    #100;
    moment = "en falls at the end";
    en = 1'b0;
    #10;

    if (samples < 1000) $fatal(1, "saulock_reset_tb: only %0d samples, the logic's clock did not run", samples);
    $display("%0d samples of the outputs after the first reset", samples);
    $display("unknown_outputs = %0d", unknowns);
`ifdef EXIT_ON_FAILURE
    if (unknowns != 0) $fatal(1, "%0d unknown samples", unknowns);
`endif
    $finish;
  end

endmodule
