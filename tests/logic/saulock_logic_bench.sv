// ----------------------------------------------------------------------
// saulock_logic_bench.sv  self-check of the calibration logic on the model
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

// The calibration logic inside the real-number model, case by case. The
// tanks of the corners come from the model's parameter files, read at
// run time, and the tanks off the plan from a span that replaces the
// table. Each case states its expected outcome and prints a pass or FAIL
// line; the last line is "failures = N", N the failed cases. A failed
// case does not stop the run, a broken set-up (a parameter file missing
// or malformed) does. Compiled with EXIT_ON_FAILURE defined, the run
// ends with a non-zero exit status when a case failed.
//
// The folder of the parameter files is +params_dir=DIR, else PARAMS_DIR,
// else model/params from the project's root. With GATE_LEVEL defined,
// the checks that read inside the RTL are left out, so that the bench
// runs on the synthesised netlist.

`ifndef PARAMS_DIR
  `define PARAMS_DIR "model/params"
`endif

module saulock_logic_bench;

  // ----------------------------------------------------------------------
  // Model and logic
  // ----------------------------------------------------------------------

  logic       en;
  logic       por_n;
  wire        clk_out, cal_done, inj_en, rf_en, win, clr, clk;
  wire  [4:0] code;

  saulock_model model (.*);

  string tt_table, ss_table, ff_table;

  real   carrier_hz = 915e6;           // carrier of the present case
  real   carrier_mv = 150.0;

  integer passed = 0;
  integer failed = 0;

  // ----------------------------------------------------------------------
  // Edges counted from the tank and win
  // ----------------------------------------------------------------------

  // The oscillator prescaler counts a falling tank edge when win was high
  // at the rising edge before it. The bench counts those edges from
  // clk_out and win alone. Of the counted edges that toggle q2 (every
  // second one), it notes the nearest before each fall of win and the
  // nearest after it, in each wake-up (index 0 before, 1 after).
  logic    bench_gate = 1'b0;
  integer  edges      = 0;
  integer  windows    = 0;
  realtime win_fall   = 0.0;
  realtime last_edge  = 0.0;
  bit      win_fell   = 1'b0;
  bit      last_q2    = 1'b0;
  integer  last_edge_window = -1;

  real     closest_ps     [0:1];      // distance to win's fall
  integer  closest_window [0:1];      // window, counted from the bench's start
  integer  closest_edges  [0:1];      // edges counted up to it
  integer  closest_read   [0:1];      // count that the logic read in that window
  integer  closest_wanted [0:1];      // the count of those edges

  task automatic forget_closest();
    integer side;
    for (side = 0; side < 2; side = side + 1) begin
      closest_ps[side]     = 1e9;
      closest_window[side] = -1;
      closest_read[side]   = -1;
      closest_wanted[side] = -1;
    end
  endtask

  task automatic note_edge(input integer side, input real gap_ps, input integer count);
    if (gap_ps < closest_ps[side]) begin
      closest_ps[side]     = gap_ps;
      closest_window[side] = windows;
      closest_edges[side]  = count;
    end
  endtask

  always @(posedge clk_out or negedge model.enable)
    if (!model.enable) bench_gate = 1'b0;
    else               bench_gate = win;

  always @(negedge clk_out or posedge clr)
    if (clr) begin
      edges = 0;
    end else if (bench_gate) begin
      edges            = edges + 1;
      last_edge        = $realtime;
      last_q2          = (edges % 2 == 0);
      last_edge_window = windows;
      if (win_fell && last_q2) note_edge(1, 1e3 * ($realtime - win_fall), edges);
    end

  always @(posedge win) begin
    windows  = windows + 1;
    win_fell = 1'b0;
  end

  always @(negedge win)
    if (model.enable === 1'b1) begin
      win_fell = 1'b1;
      win_fall = $realtime;
      if (last_q2 && last_edge_window == windows) note_edge(0, 1e3 * ($realtime - last_edge), edges);
    end

  // ----------------------------------------------------------------------
  // Checks inside the logic
  // ----------------------------------------------------------------------

  integer count_errors  = 0;
  integer errors_before = 0;           // count_errors when the wake-up began
  integer unknowns      = 0;
  integer reads         = 0;
  realtime done_ns;

  // the count that the logic reads after n counted edges
  function automatic integer expected_count(input integer n);
    return (n < 256) ? n : 252 + n % 4;
  endfunction

  // The count and bit checks look inside the RTL, so a gate netlist skips
  // them. A first step that fails the carrier test keeps no bit, since the
  // search then starts again from the check windows.
`ifndef GATE_LEVEL
  logic [4:0] trial_read = '0;
  logic       keep_read  = 1'b0;
  integer     reference  = 0;
  bit         absent;
  bit         lost;

  always @(posedge clk) begin
    if (trial_read != 0 && ((code & trial_read) != 0) !== keep_read) begin
      count_errors = count_errors + 1;
      $display("  bit %b kept %b after %0d edges at %0t", trial_read, code & trial_read, edges, $time);
    end
    trial_read = '0;
    if ((model.sar.state == model.sar.Check || model.sar.state == model.sar.Search || model.sar.state == model.sar.Lock)
        && model.sar.phase == model.sar.close + 6'd2) begin
      reads = reads + 1;
      if (model.sar.count !== expected_count(edges)) begin
        count_errors = count_errors + 1;
        $display("  count %0d after %0d edges at %0t", model.sar.count, edges, $time);
      end
      for (int side = 0; side < 2; side = side + 1)
        if (windows == closest_window[side]) begin
          closest_read[side]   = model.sar.count;
          closest_wanted[side] = expected_count(edges);
        end
      lost = expected_count(edges) >= ((model.sar.state == model.sar.Check) ? 64 : 192);
      if (model.sar.state == model.sar.Check && !lost)
        reference = expected_count(edges);
      absent = model.sar.trial == 5'b10000 && reference != 63 && expected_count(edges) + 10 > 4 * reference;
      if (model.sar.state == model.sar.Search && !model.sar.retry && !absent && !lost) begin
        trial_read = model.sar.trial;
        keep_read  = expected_count(edges) >= 128;
      end
    end
  end
`endif

  // every output known once the logic has been reset
  logic checking = 1'b0;

  // Icarus gives $isunknown of a concatenation as 1, so a reduction is used.
  always @(posedge clk or negedge en or negedge por_n)
    if (checking && (^{code, inj_en, rf_en, win, clr, cal_done}) === 1'bx)
      unknowns = unknowns + 1;

  // ----------------------------------------------------------------------
  // Lock after cal_done
  // ----------------------------------------------------------------------

  // cal_done rising while no carrier reaches rf_in, in this wake-up
  integer done_without = 0;

  always @(posedge cal_done)
    if (!model.carrier_on) done_without = done_without + 1;

  // After cal_done, carrier and tank rising edges over 500 ns, from 50 ns
  // on. A locked tank gains or loses at most the one edge that the
  // interval's ends can split; drift holds the difference, and is 0 when
  // cal_done never rose or the carrier was off for part of the interval.
  integer  drift = 0;
  bit      drift_read = 1'b0;
  integer  tank_rises = 0;
  integer  carrier_rises = 0;

  always @(posedge clk_out)          tank_rises    = tank_rises + 1;
  always @(posedge model.carrier_sq) carrier_rises = carrier_rises + 1;

  task automatic read_drift();
    integer tank_from, carrier_from;
    bit     steady;
    drift      = 0;
    drift_read = 1'b0;
    if (cal_done !== 1'b1) return;
    #50;
    tank_from    = tank_rises;
    carrier_from = carrier_rises;
    steady       = model.carrier_on;
    fork
      #500;
      @(negedge model.carrier_on) steady = 1'b0;
    join_any
    disable fork;
    if (steady && model.carrier_on) begin
      drift      = (tank_rises - tank_from) - (carrier_rises - carrier_from);
      drift_read = 1'b1;
    end
  endtask

  // ----------------------------------------------------------------------
  // Reporting
  // ----------------------------------------------------------------------

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed = passed + 1;
    else    failed = failed + 1;
    $display("%s  %-44s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // The search keeps a bit while the tank counts at least 128 cycles, so
  // it aims at the code nearest the carrier, within one code either way.
  function automatic integer target_code();
    integer bank;
    target_code = 0;
    for (bank = 1; bank < 32; bank = bank + 1)
      if ($abs(model.free_hz(bank) - carrier_hz) < $abs(model.free_hz(target_code) - carrier_hz))
        target_code = bank;
  endfunction

  // true when the table's leak clocks the logic without a carrier
  function automatic bit leak_clocks();
    return model.leak_mv > model.threshold_mv;
  endfunction

  // the outputs, and the count and bit errors of this wake-up if any
  function automatic string outputs();
    outputs = $sformatf("code %0d, cal_done %b, inj_en %b, rf_en %b", code, cal_done, inj_en, rf_en);
    if (drift_read && drift != 0)
      outputs = {outputs, $sformatf(", drift %0d edges in 500 ns", drift)};
    if (done_without != 0)
      outputs = {outputs, ", cal_done rose with no carrier"};
    if (count_errors != errors_before)
      outputs = {outputs, $sformatf(", %0d count or bit errors", count_errors - errors_before)};
  endfunction

  // ----------------------------------------------------------------------
  // One wake-up
  // ----------------------------------------------------------------------

  // en rises after 200 ns asleep; the carrier's phase is 0 there. The
  // carrier reaches rf_in arrive ns after en (never when arrive is
  // negative) and leaves leave ns after it (never when leave is
  // negative). When drop is positive, en falls drop ns after it rises,
  // for gap ns, and the wake-up is timed from the second edge. The run
  // ends at cal_done, or limit ns after the last en edge, and done_ns is
  // negative when cal_done never rose. With pin set to Power, por_n takes
  // en's place: en rises while por_n is low, and por_n rises 200 ns later
  // and makes the drop.
  typedef enum {Enable, Power} pin_t;

  // When back is not negative, a carrier that left returns back ns
  // after en.
  task automatic wake(input real arrive, input real leave, input real drop, input real gap, input real limit,
                      input pin_t pin = Enable, input real back = -1.0);
    realtime start;

    en    = 1'b0;
    por_n = (pin == Power) ? 1'b0 : 1'b1;
    model.switch_carrier(1'b0);
    errors_before = count_errors;
    done_without  = 0;
    #200;
    if (pin == Power) begin
      en = 1'b1;
      #200;
    end
    model.set_origin($realtime);
    if (arrive == 0.0) model.switch_carrier(1'b1);
    if (pin == Power) por_n = 1'b1;
    else              en    = 1'b1;
    start = $realtime;

    fork
      if (arrive >= 0.0) begin
        if (arrive > 0.0) begin
          #(arrive);
          model.switch_carrier(1'b1);
        end
        if (leave >= 0.0) begin
          #(leave - arrive);
          model.switch_carrier(1'b0);
          if (back >= 0.0) begin
            #(back - leave);
            model.switch_carrier(1'b1);
          end
        end
      end
    join_none

    if (drop > 0.0) begin
      #(drop);
      if (pin == Power) por_n = 1'b0;
      else              en    = 1'b0;
      #(gap);
      if (pin == Power) por_n = 1'b1;
      else              en    = 1'b1;
      start = $realtime;
    end

    fork
      wait (cal_done === 1'b1);
      #(limit);
    join_any
    done_ns = (cal_done === 1'b1) ? $realtime - start : -1.0;
    read_drift();
    #100;
    disable fork;
  endtask

  // cal_done with the tank locked, and never while the carrier was away
  function automatic bit locked();
    return cal_done === 1'b1 && inj_en === 1'b1 && rf_en === 1'b0 && win === 1'b0 && clr === 1'b1
        && done_without == 0 && (!drift_read || (drift >= -1 && drift <= 1));
  endfunction

  function automatic bit calibrated(input integer wanted);
    integer chosen;
    chosen = code;
    return locked() && chosen >= wanted - 1 && chosen <= wanted + 1 && count_errors == errors_before;
  endfunction

  // cal_done never rose in the wake-up, whatever the search is doing
  function automatic bit never_done();
    return cal_done === 1'b0 && done_ns < 0.0 && count_errors == errors_before;
  endfunction

  function automatic bit searching();
    return cal_done === 1'b0 && inj_en === 1'b0 && rf_en === 1'b1 && count_errors == errors_before;
  endfunction

  // The table of one case and its carrier. A span or a start delay set
  // after it holds for that case only, since the next scene reads the
  // table again.
  task automatic scene(input string file, input real carrier, input real level);
    model.load_params(file);
    model.set_carrier(carrier, level);
    carrier_hz = carrier;
    carrier_mv = level;
  endtask

  // carrier from en onwards, expected to end on the code nearest it
  task automatic from_start(input string name);
    integer wanted;
    wanted = target_code();
    wake(0.0, -1.0, 0.0, 0.0, 4000.0);
    check(name, calibrated(wanted),
          $sformatf("expected code %0d+-1, cal_done 1, inj_en 1; %s, done at %0.0f ns, %0.2f%% off",
                    wanted, outputs(), done_ns, (model.free_hz(code) / carrier_hz - 1.0) * 100.0));
  endtask

  // No carrier the logic can use, for 6 us. When the table's leak is above
  // the slicer's threshold, the search goes on clocked by the leak, with
  // injection off and cal_done low. Else the logic is never clocked and
  // stays in reset. level < 0 is no carrier at all.
  task automatic without(input string name, input string file, input real level);
    integer windows_before;
    bit     leak;
    scene(file, 915e6, (level < 0.0) ? 0.0 : level);
    leak = leak_clocks();
    windows_before = windows;
    wake((level < 0.0) ? -1.0 : 0.0, -1.0, 0.0, 0.0, 6000.0);
    if (leak)
      check(name, searching() && done_ns < 0.0 && windows - windows_before >= 20,
            $sformatf("expected cal_done 0, inj_en 0, 20 windows or more (leak %g mV above threshold %g mV); %s, %0d windows in 6 us",
                      model.leak_mv, model.threshold_mv, outputs(), windows - windows_before));
    else
      check(name, searching() && done_ns < 0.0 && windows == windows_before && code === 5'd0,
            $sformatf("expected code 0, cal_done 0, inj_en 0, no window (leak %g mV not above threshold %g mV); %s, %0d windows in 6 us",
                      model.leak_mv, model.threshold_mv, outputs(), windows - windows_before));
  endtask

  // ----------------------------------------------------------------------
  // Sweeps
  // ----------------------------------------------------------------------

  integer sweep_failed;

  // The carrier arrives at every 20 ns from en to 1300 ns, which covers
  // the whole search, and must end within one code of the code that the
  // same carrier gets from en onwards.
  task automatic arrival_sweep(input string corner, input string file, input real carrier);
    integer reference_code, cases;
    real    arrive, latest;
    string  misses;

    scene(file, carrier, 150.0);
    wake(0.0, -1.0, 0.0, 0.0, 4000.0);
    reference_code = code;

    sweep_failed = 0;
    cases  = 0;
    latest = 0.0;
    misses = "";
    for (arrive = 20.0; arrive <= 1300.0; arrive = arrive + 20.0) begin
      wake(arrive, -1.0, 0.0, 0.0, arrive + 3000.0);
      cases = cases + 1;
      if (!calibrated(reference_code)) begin
        sweep_failed = sweep_failed + 1;
        misses = {misses, $sformatf(" %0.0f ns: %s;", arrive, outputs())};
      end else if (done_ns - arrive > latest) begin
        latest = done_ns - arrive;
      end
    end
    check($sformatf("late carrier, %s table, %0.0f MHz", corner, carrier / 1e6), sweep_failed == 0,
          $sformatf("expected code %0d+-1 (as from en), cal_done 1, inj_en 1 at each arrival; %0d of %0d, done %0.0f ns after arrival at most%s",
                    reference_code, cases - sweep_failed, cases, latest, misses));
  endtask

  // The carrier leaves at every 20 ns from en to 1300 ns and returns
  // 500 ns later, long enough for the oscillator's count to saturate in
  // an open window. cal_done must not rise while it is away, and the
  // wake-up must end within one code of the code from en.
  task automatic lost_sweep(input string corner, input string file, input real carrier);
    integer reference_code, cases;
    real    leave;
    string  misses;

    scene(file, carrier, 150.0);
    wake(0.0, -1.0, 0.0, 0.0, 4000.0);
    reference_code = code;

    sweep_failed = 0;
    cases  = 0;
    misses = "";
    for (leave = 20.0; leave <= 1300.0; leave = leave + 20.0) begin
      wake(0.0, leave, 0.0, 0.0, leave + 4000.0, Enable, leave + 500.0);
      cases = cases + 1;
      if (!calibrated(reference_code)) begin
        sweep_failed = sweep_failed + 1;
        misses = {misses, $sformatf(" %0.0f ns: %s;", leave, outputs())};
      end
    end
    check($sformatf("carrier lost for 500 ns, %s table, %0.0f MHz", corner, carrier / 1e6), sweep_failed == 0,
          $sformatf("expected code %0d+-1 (as from en), cal_done 1 only with the carrier, locked; %0d of %0d%s",
                    reference_code, cases - sweep_failed, cases, misses));
  endtask

  // Carriers at 915 MHz from one leak below the slicer's threshold to one
  // above it, in 21 steps. A carrier that the slicer stops squaring once
  // injection has locked the tank (their sum then no longer beats) leaves
  // the logic waiting in the lock window with inj_en high and cal_done
  // low, which is allowed.
  task automatic weak_sweep(input string corner, input string file);
    integer step, cases, done;
    real    level;
    string  misses;

    sweep_failed = 0;
    cases  = 0;
    done   = 0;
    misses = "";
    for (step = -10; step <= 10; step = step + 1) begin
      model.load_params(file);
      level = model.threshold_mv + 0.1 * step * model.leak_mv;
      scene(file, 915e6, level);
      wake(0.0, -1.0, 0.0, 0.0, 6000.0);
      cases = cases + 1;
      if (cal_done === 1'b1) done = done + 1;
      if (!(locked() || never_done())) begin
        sweep_failed = sweep_failed + 1;
        misses = {misses, $sformatf(" %0.1f mV: %s;", level, outputs())};
      end
    end
    check($sformatf("carrier near the slicer's threshold, %s table", corner), sweep_failed == 0,
          $sformatf("expected cal_done only with the tank locked; %0d of %0d, %0d locked%s",
                    cases - sweep_failed, cases, done, misses));
  endtask

  // A tank whose every code runs beat slips a carrier cycle slower (sign
  // -1) or faster (+1) than the carrier, with injection on, by Adler's
  // beat at the table's lock term. The bank spans 25% from code 0 to 31,
  // so that the search runs as usual and ends on code 0 or code 31.
  task automatic beat_scene(input real beat, input integer sign);
    real tank, lock;
    integer step;
    scene(tt_table, 915e6, 150.0);
    lock = model.lock_pct / 100.0;
    tank = 915e6;
    for (step = 0; step < 50; step = step + 1)
      tank = 915e6 + sign * $sqrt((beat * 915e6) ** 2 + (lock * tank) ** 2);
    if (sign < 0) model.set_span(tank, tank / 1.25);
    else          model.set_span(tank * 1.25, tank);
  endtask

  // en, or por_n with en high, falls for 50 ns at every 50 ns of the
  // search and just after it, and the wake-up from the second edge must
  // end as one from a single en edge.
  task automatic enable_sweep(input real carrier, input pin_t pin = Enable);
    integer reference_code, cases;
    real    drop;
    string  misses;

    scene(tt_table, carrier, 150.0);
    wake(0.0, -1.0, 0.0, 0.0, 4000.0);
    reference_code = code;

    sweep_failed = 0;
    cases  = 0;
    misses = "";
    for (drop = 50.0; drop <= 1100.0; drop = drop + 50.0) begin
      wake(0.0, -1.0, drop, 50.0, 4000.0, pin);
      cases = cases + 1;
      if (!calibrated(reference_code)) begin
        sweep_failed = sweep_failed + 1;
        misses = {misses, $sformatf(" %0.0f ns: %s;", drop, outputs())};
      end
    end
    check($sformatf("%s during the search, %0.0f MHz", (pin == Power) ? "por_n pulse" : "re-enable", carrier / 1e6),
          sweep_failed == 0,
          $sformatf("expected code %0d+-1 (as from one en edge), cal_done 1, inj_en 1; %0d of %0d%s",
                    reference_code, cases - sweep_failed, cases, misses));
  endtask

  // en high before por_n rises, against the same carrier from an en edge
  task automatic power_release(input real carrier);
    integer reference_code;

    scene(tt_table, carrier, 150.0);
    wake(0.0, -1.0, 0.0, 0.0, 4000.0);
    reference_code = code;
    wake(0.0, -1.0, 0.0, 0.0, 4000.0, Power);
    check($sformatf("por_n released with en high, %0.0f MHz", carrier / 1e6), calibrated(reference_code),
          $sformatf("expected code %0d+-1 (as from en), cal_done 1, inj_en 1; %s, done at %0.0f ns",
                    reference_code, outputs(), done_ns));
  endtask

  // A window that closes within 100 ps of a counted tank edge that toggles
  // q2: one such edge just before win falls, and one just after it,
  // counted because win was still high at the tank's rising edge before
  // it. The tank's start delay moves in steps of 73.1 ps from the table's,
  // which moves every tank edge against win, until wake-ups have had both.
  // The count read in each of those windows must equal the edges counted
  // from clk_out and win, and each wake-up must calibrate.
  task automatic close_window();
    integer wanted, tries, side, first;
    real    delay;
    bit     found [0:1];
    bit     ok;
    string  detail, read, where;

    found[0] = 1'b0;
    found[1] = 1'b0;
    ok       = 1'b1;
    detail   = "";
    for (tries = 0; tries < 40 && !(found[0] && found[1]); tries = tries + 1) begin
      scene(tt_table, 915e6, 150.0);
      delay = model.start_ns + 0.0731 * tries;
      model.set_start(delay);
      wanted = target_code();
      forget_closest();
      first = windows + 1;
      wake(0.0, -1.0, 0.0, 0.0, 4000.0);
      for (side = 0; side < 2; side = side + 1)
        if (!found[side] && closest_ps[side] < 100.0) begin
          found[side] = 1'b1;
          ok = ok && calibrated(wanted);
`ifndef GATE_LEVEL
          ok = ok && closest_read[side] == closest_wanted[side];
          read = $sformatf("count read %0d against %0d counted", closest_read[side], closest_wanted[side]);
`else
          read = "count not read on the netlist";
`endif
          if (side == 0) where = "before";
          else           where = "after";
          detail = {detail, $sformatf(" edge %0d %0.1f ps %s win fell in window %0d of the wake-up (start delay %0.4f ns): %s, %s;",
                                      closest_edges[side], closest_ps[side], where,
                                      closest_window[side] - first + 1, delay, read, outputs())};
        end
    end
    check("window closes within 100 ps of a q2 edge", ok && found[0] && found[1],
          $sformatf("expected a counted edge within 100 ps before and one after win fell, each count read equal to the edges counted, code %0d+-1, cal_done 1; %0d wake-ups,%s",
                    wanted, tries, detail));
  endtask

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------

  initial begin
    string dir;
    string activity;

    if (!$value$plusargs("params_dir=%s", dir)) dir = `PARAMS_DIR;
    tt_table = {dir, "/saulock_tt.txt"};
    ss_table = {dir, "/saulock_ss.txt"};
    ff_table = {dir, "/saulock_ff.txt"};

    // Every table must load before the first case: a broken set-up is
    // fatal, not a failed case.
    model.load_params(ss_table);
    model.load_params(ff_table);
    model.load_params(tt_table);
    $display("parameter files: %s, %s, %s", tt_table, ss_table, ff_table);

    // Power-up with every register unknown and en already high. por_n
    // low resets the logic and holds the analog blocks off.
    en    = 1'bx;
    por_n = 1'bx;
    #1;
    en    = 1'b1;
    por_n = 1'b0;
    #1;
    checking = 1'b1;
    check("reset values, por_n low with en high",
          code === 5'd0 && inj_en === 1'b0 && rf_en === 1'b1 && win === 1'b0 && clr === 1'b1
          && cal_done === 1'b0,
          $sformatf("expected code 0, cal_done 0, inj_en 0, rf_en 1, win 0, clr 1; %s, win %b, clr %b",
                    outputs(), win, clr));

    // With +activity=FILE the bench runs the calibration at 915 MHz on
    // the tt table alone, dumps the logic from en's rise to cal_done for
    // the flow's power report, and ends there.
    if ($value$plusargs("activity=%s", activity)) begin
      en    = 1'b0;
      por_n = 1'b1;
      scene(tt_table, 915e6, 150.0);
      fork
        begin
          realtime dump_start;
          @(posedge en);
          dump_start = $realtime;
          $dumpfile(activity);
          $dumpvars(0, model.sar);
          @(posedge cal_done);
          $dumpflush;
          $display("activity from en to cal_done: %0.3f ns, code %0d", $realtime - dump_start, code);
          $display("activity_ns = %0.3f", $realtime - dump_start);
          $finish;
        end
      join_none
      from_start("915 MHz, tt table, activity");
      $fatal(1, "cal_done never rose in the activity run");
    end

    // The power-up above released by por_n with the carrier on, as a
    // supply that comes up with en tied high.
    begin
      integer wanted;
      realtime released;
      scene(tt_table, 915e6, 150.0);
      wanted = target_code();
      errors_before = count_errors;
      #200;
      model.set_origin($realtime);
      model.switch_carrier(1'b1);
      por_n = 1'b1;
      released = $realtime;
      fork
        wait (cal_done === 1'b1);
        #(4000.0);
      join_any
      disable fork;
      done_ns = (cal_done === 1'b1) ? $realtime - released : -1.0;
      #100;
      check("power-up with en high, por_n released, 915 MHz", calibrated(wanted),
            $sformatf("expected code %0d+-1, cal_done 1, inj_en 1; %s, done at %0.0f ns", wanted, outputs(), done_ns));
    end

    // carrier from en, band edges and centre at each corner's tank
    scene(tt_table, 902e6, 150.0); from_start("902 MHz, tt table");
    scene(tt_table, 915e6, 150.0); from_start("915 MHz, tt table");
    scene(tt_table, 928e6, 150.0); from_start("928 MHz, tt table");
    scene(ss_table, 902e6, 150.0); from_start("902 MHz, ss table");
    scene(ss_table, 928e6, 150.0); from_start("928 MHz, ss table");
    scene(ff_table, 902e6, 150.0); from_start("902 MHz, ff table");
    scene(ff_table, 928e6, 150.0); from_start("928 MHz, ff table");

    // tanks off the plan, by a span in place of the table
    scene(tt_table, 915e6, 150.0); model.set_span(940e6, 751e6);   from_start("915 MHz, tank at 940 MHz at code 0");
    scene(tt_table, 928e6, 150.0); model.set_span(1170e6, 935e6);  from_start("928 MHz, tank at 1170 MHz at code 0");
    scene(tt_table, 902e6, 150.0); model.set_span(905e6, 723e6);   from_start("902 MHz, tank at 905 MHz at code 0");
    scene(tt_table, 915e6, 150.0); model.set_span(900e6, 719e6);   from_start("915 MHz, tank slow at 900 MHz at code 0");
    scene(tt_table, 915e6, 150.0); model.set_span(1200e6, 959e6);  from_start("915 MHz, tank fast at 1200 MHz at code 0");
    // A tank of more than twice the carrier saturates every check count,
    // which the logic takes for a lost carrier, and no code could lock.
    scene(tt_table, 915e6, 150.0); model.set_span(2600e6, 2077e6);
    wake(0.0, -1.0, 0.0, 0.0, 6000.0);
    check("count saturates, tank at 2600 MHz at code 0", searching() && done_ns < 0.0,
          $sformatf("expected cal_done 0, inj_en 0, the check windows counted again; %s", outputs()));

    // late oscillator start
    scene(tt_table, 915e6, 150.0); model.set_start(115.0); from_start("late start in first check window");
    scene(tt_table, 915e6, 150.0); model.set_start(300.0); from_start("late start after 3 check windows");
    scene(tt_table, 902e6, 150.0); model.set_span(985e6, 787e6); model.set_start(1040.0);
    from_start("late start in first step");

    // sleep and wake again
    scene(tt_table, 915e6, 150.0); from_start("second wake-up");

    // a window that closes next to a counted edge
    close_window();

    // no carrier, and one weaker than the leak
    without("no carrier, tt table", tt_table, -1.0);
    without("no carrier, ss table", ss_table, -1.0);
    without("no carrier, ff table", ff_table, -1.0);
    model.load_params(tt_table);
    without($sformatf("carrier of %g mV, half the leak", model.leak_mv / 2.0), tt_table, model.leak_mv / 2.0);

    // carrier arriving during the search
    arrival_sweep("tt", tt_table, 902e6);
    arrival_sweep("tt", tt_table, 928e6);
    arrival_sweep("ss", ss_table, 902e6);
    arrival_sweep("ss", ss_table, 928e6);
    arrival_sweep("ff", ff_table, 902e6);
    arrival_sweep("ff", ff_table, 928e6);

    // Carrier lost before the carrier test passes: the search goes on
    // clocked by the leak, or the logic's clock stops with the carrier
    // when the leak is below the slicer's threshold.
    scene(tt_table, 928e6, 150.0);
    wake(0.0, 100.0, 0.0, 0.0, 6000.0);
    check("carrier lost at 100 ns", searching() && done_ns < 0.0,
          $sformatf("expected cal_done 0, inj_en 0 (%s); %s",
                    leak_clocks() ? "the search goes on, on the leak" : "no clock without the carrier", outputs()));

    // Lost after the first step, the carrier leaves the later bits to the
    // tank's own count, which the logic cannot tell from a carrier near
    // the tank. The search ends and cal_done rises, with no bound on the
    // code: a stated limitation. Without a leak above the threshold the
    // logic's clock stops instead and cal_done stays low.
    scene(tt_table, 928e6, 150.0);
    wake(0.0, 600.0, 0.0, 0.0, 6000.0);
    if (leak_clocks())
      check("carrier lost at 600 ns", cal_done === 1'b1 && inj_en === 1'b1,
            $sformatf("expected cal_done 1, inj_en 1, any code (a stated limitation: the later steps count the leak); %s",
                      outputs()));
    else
      check("carrier lost at 600 ns", searching() && done_ns < 0.0,
            $sformatf("expected cal_done 0, inj_en 0 (no clock without the carrier); %s", outputs()));

    // carrier lost and back during the search, the lock window included
    lost_sweep("tt", tt_table, 902e6);
    lost_sweep("tt", tt_table, 928e6);
    lost_sweep("ss", ss_table, 902e6);
    lost_sweep("ss", ss_table, 928e6);
    lost_sweep("ff", ff_table, 902e6);
    lost_sweep("ff", ff_table, 928e6);

    // A gap of 30 ns in the first step's window leaves the count some 27
    // high without saturating it, so the code may end off by more than
    // one. The lock window then decides.
    scene(tt_table, 902e6, 150.0);
    wake(0.0, 250.0, 0.0, 0.0, 6000.0, Enable, 280.0);
    check("carrier gap of 30 ns in the first step", locked() || never_done(),
          $sformatf("expected cal_done only with the tank locked; %s, done at %0.0f ns", outputs(), done_ns));

    // Carriers within the leak of the slicer's threshold. The leak beats
    // against such a carrier while the tank is not locked, and the
    // model's slicer squares only the cycles whose peak reaches the
    // threshold. The logic's clock then misses edges, and cal_done may
    // rise only with lock.
    weak_sweep("tt", tt_table);
    weak_sweep("ss", ss_table);
    weak_sweep("ff", ff_table);

    // Tanks just outside the lock range: 2.5 slips in a lock window of
    // 128 carrier cycles, slow and fast, must never pass it. A beat of
    // one slip in 256 cycles passes a window that it happens not to slip
    // in, about one in two, a stated limitation of a single window.
    beat_scene(2.5 / 128.0, -1);
    wake(0.0, -1.0, 0.0, 0.0, 6000.0);
    check("tank slow by 2.5 slips a lock window", never_done(),
          $sformatf("expected cal_done 0 (the search repeats); %s", outputs()));
    beat_scene(2.5 / 128.0, 1);
    wake(0.0, -1.0, 0.0, 0.0, 6000.0);
    check("tank fast by 2.5 slips a lock window", never_done(),
          $sformatf("expected cal_done 0 (the search repeats); %s", outputs()));
    beat_scene(0.5 / 128.0, -1);
    wake(0.0, -1.0, 0.0, 0.0, 6000.0);
    check("tank slow by one slip in 256 cycles", cal_done === 1'b1 && drift_read && drift <= -1,
          $sformatf("expected cal_done 1 with the tank slipping (a stated limitation); %s, done at %0.0f ns",
                    outputs(), done_ns));

    // re-enable at any moment of the search
    enable_sweep(902e6);
    enable_sweep(928e6);

    // en high before por_n rises, por_n pulsed in the search, and por_n
    // held low with en high and the carrier on
    power_release(902e6);
    power_release(915e6);
    power_release(928e6);
    enable_sweep(902e6, Power);
    enable_sweep(928e6, Power);

    scene(tt_table, 915e6, 150.0);
    begin
      integer windows_before;
      windows_before = windows;
      en    = 1'b0;
      por_n = 1'b0;
      errors_before = count_errors;
      #200;
      model.set_origin($realtime);
      model.switch_carrier(1'b1);
      en = 1'b1;
      #6000;
      check("por_n low throughout with en high", searching() && code === 5'd0 && windows == windows_before
            && win === 1'b0 && clr === 1'b1,
            $sformatf("expected code 0, cal_done 0, inj_en 0, rf_en 1, no window; %s, %0d windows in 6 us",
                      outputs(), windows - windows_before));
      en    = 1'b0;
      por_n = 1'b1;
    end

    check("no unknown output", unknowns == 0, $sformatf("expected none; %0d unknown samples", unknowns));
`ifndef GATE_LEVEL
    check("count and bits match counted edges", count_errors == 0,
          $sformatf("expected every read right; %0d of %0d reads wrong", count_errors, reads));
`endif

    $display("%0d cases passed", passed);
    $display("failures = %0d", failed);
`ifdef EXIT_ON_FAILURE
    if (failed != 0) $fatal(1, "%0d cases failed", failed);
`endif
    $finish;
  end

endmodule
