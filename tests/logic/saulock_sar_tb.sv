// ----------------------------------------------------------------------
// saulock_sar_tb.sv  self-check of the calibration logic
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module saulock_sar_tb;

  // ----------------------------------------------------------------------
  // Tank, carrier and leak
  // ----------------------------------------------------------------------

  // Free-running tank of the extracted core at codes 0 and 31, by corner
  localparam real TtTop = 1025.3e6, TtBottom = 819.0e6;
  localparam real SsTop =  978.0e6, SsBottom = 771.0e6;
  localparam real FfTop = 1077.0e6, FfBottom = 872.0e6;

  // Peak of the tank's own signal at rf_in while it runs. The carrier
  // slicer follows the larger of the carrier and this leak, so a carrier
  // below it leaves the logic clocked by the tank.
  localparam real LeakMv = 10.0;

  real    carrier_hz = 915e6;
  real    carrier_mv = 150.0;
  real    top_hz     = TtTop;
  real    bottom_hz  = TtBottom;
  real    osc_delay  = 40.0;           // ns from en to the first tank cycle
  integer seed       = 7;

  integer passed = 0;
  integer failed = 0;

  // ----------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------

  logic       clk, en, q1, q2;
  logic [4:0] code;
  logic       inj_en, rf_en, win, clr, cal_done;

  saulock_sar dut (.*);

  // ----------------------------------------------------------------------
  // Oscillator
  // ----------------------------------------------------------------------

  logic osc = 1'b0;
  logic osc_running = 1'b0;

  function automatic real tank_hz(input integer bank);
    real step;
    step = ((top_hz / bottom_hz) ** 2 - 1.0) / 31.0;
    return top_hz / $sqrt(1.0 + bank * step);
  endfunction

  always @(posedge en) begin
    #(osc_delay + ($urandom(seed) % 1000) * 1e-3);
    if (en) osc_running = 1'b1;
  end

  always @(negedge en) osc_running = 1'b0;

  initial forever begin
    wait (osc_running);
    osc = ~osc;
    #(0.5e9 / tank_hz(code));
  end

  // ----------------------------------------------------------------------
  // Carrier slicer and its prescaler
  // ----------------------------------------------------------------------

  logic carrier = 1'b0;
  logic carrier_on = 1'b0;
  logic carrier_q1, carrier_q2;
  wire  slicer_on;
  wire  sliced;

  always #(0.5e9 / carrier_hz) carrier = ~carrier;

  assign sliced = (carrier_on && carrier_mv > LeakMv) ? carrier : (osc_running & osc);

  // The self-biased slicer takes about 20 ns to run after its enable.
  assign #(20.0, 0.0) slicer_on = en & rf_en;

  always @(negedge sliced or negedge slicer_on)
    if (!slicer_on) carrier_q1 <= 1'b0;
    else            carrier_q1 <= ~carrier_q1;

  always @(negedge carrier_q1 or negedge slicer_on)
    if (!slicer_on) carrier_q2 <= 1'b0;
    else            carrier_q2 <= ~carrier_q2;

  assign clk = carrier_q2;

  // ----------------------------------------------------------------------
  // Gated oscillator prescaler
  // ----------------------------------------------------------------------

  integer edges;

  // Stage 1 sees the tank only while win is high, and both stages clear on clr.
  always @(negedge osc or posedge clr or negedge en)
    if (clr || !en) q1 <= 1'b0;
    else if (win)   q1 <= ~q1;

  always @(negedge q1 or posedge clr or negedge en)
    if (clr || !en) q2 <= 1'b0;
    else            q2 <= ~q2;

  always @(negedge osc or posedge clr)
    if (clr)      edges <= 0;
    else if (win) edges <= edges + 1;

  // ----------------------------------------------------------------------
  // Checks inside the logic
  // ----------------------------------------------------------------------

  integer count_errors = 0;
  integer unknowns     = 0;
  integer reads        = 0;
  integer windows      = 0;

  function automatic integer expected_count(input integer n);
    return (n < 256) ? n : 252 + n % 4;
  endfunction

  always @(posedge win) windows = windows + 1;

  // The count and bit checks look inside the RTL, so a gate netlist skips
  // them. A first step that fails the carrier test keeps no bit, since the
  // search then starts again from code 0.
`ifndef GATE_LEVEL
  logic [4:0] trial_read = '0;
  logic       keep_read  = 1'b0;
  integer     reference  = 0;
  bit         absent;

  always @(posedge clk) begin
    if (trial_read != 0 && ((code & trial_read) != 0) !== keep_read) begin
      count_errors = count_errors + 1;
      $display("  bit %b kept %b after %0d edges at %0t", trial_read, code & trial_read, edges, $time);
    end
    trial_read = '0;
    if ((dut.state == dut.Check || dut.state == dut.Search) && dut.phase == dut.close + 6'd2) begin
      reads = reads + 1;
      if (dut.count !== expected_count(edges)) begin
        count_errors = count_errors + 1;
        $display("  count %0d after %0d edges at %0t", dut.count, edges, $time);
      end
      if (dut.state == dut.Check)
        reference = (expected_count(edges) > 63) ? 63 : expected_count(edges);
      absent = dut.trial == 5'b10000 && reference != 63 && expected_count(edges) + 10 > 4 * reference;
      if (dut.state == dut.Search && !dut.retry && !absent) begin
        trial_read = dut.trial;
        keep_read  = expected_count(edges) >= 128;
      end
    end
  end
`endif

  // every output known once the logic has been reset
  logic checking = 1'b0;

  // Icarus gives $isunknown of a concatenation as 1, so a reduction is used.
  always @(posedge clk or negedge en)
    if (checking && (^{code, inj_en, rf_en, win, clr, cal_done}) === 1'bx)
      unknowns = unknowns + 1;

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
      if ($abs(tank_hz(bank) - carrier_hz) < $abs(tank_hz(target_code) - carrier_hz)) target_code = bank;
  endfunction

  // ----------------------------------------------------------------------
  // One wake-up
  // ----------------------------------------------------------------------

  realtime done_ns;
  integer  errors_before;

  // en rises after 200 ns asleep. The carrier reaches rf_in arrive ns
  // after en and leaves leave ns after it (never when leave is negative).
  // When drop is positive, en falls drop ns after it rises, for gap ns,
  // and the wake-up is timed from the second edge. The run ends at
  // cal_done, or limit ns after the last en edge, and done_ns is negative
  // when cal_done never rose.
  task automatic wake(input real arrive, input real leave, input real drop, input real gap, input real limit);
    realtime start;

    en = 1'b0;
    carrier_on = 1'b0;
    errors_before = count_errors;
    #200;
    en = 1'b1;
    start = $realtime;

    fork
      begin
        #(arrive);
        carrier_on = 1'b1;
        if (leave >= 0.0) begin
          #(leave - arrive);
          carrier_on = 1'b0;
        end
      end
    join_none

    if (drop > 0.0) begin
      #(drop);
      en = 1'b0;
      #(gap);
      en = 1'b1;
      start = $realtime;
    end

    fork
      wait (cal_done === 1'b1);
      #(limit);
    join_any
    done_ns = (cal_done === 1'b1) ? $realtime - start : -1.0;
    #100;
    disable fork;
  endtask

  function automatic bit calibrated(input integer wanted);
    integer chosen;
    chosen = code;
    return cal_done === 1'b1 && inj_en === 1'b1 && rf_en === 1'b0 && win === 1'b0 && clr === 1'b1
        && chosen >= wanted - 1 && chosen <= wanted + 1 && count_errors == errors_before;
  endfunction

  function automatic bit searching();
    return cal_done === 1'b0 && inj_en === 1'b0 && rf_en === 1'b1 && count_errors == errors_before;
  endfunction

  // the carrier and the tank of one case
  task automatic scene(input real carrier, input real level, input real top, input real bottom,
                       input real delay);
    carrier_hz = carrier;
    carrier_mv = level;
    top_hz     = top;
    bottom_hz  = bottom;
    osc_delay  = delay;
  endtask

  // carrier from en onwards, expected to end on the code nearest it
  task automatic from_start(input string name, input real carrier, input real top, input real bottom,
                            input real delay);
    scene(carrier, 150.0, top, bottom, delay);
    wake(0.0, -1.0, 0.0, 0.0, 4000.0);
    check(name, calibrated(target_code()),
          $sformatf("code %0d, nearest %0d, done at %0.0f ns, %0.2f%% off", code, target_code(), done_ns,
                    (tank_hz(code) / carrier_hz - 1.0) * 100.0));
  endtask

  // no carrier the logic can use: the search must go on, clocked by the
  // leak, with injection off and cal_done low
  task automatic without(input string name, input real level, input real top, input real bottom);
    integer windows_before;
    scene(915e6, level, top, bottom, 40.0);
    windows_before = windows;
    wake(0.0, -1.0, 0.0, 0.0, 6000.0);
    check(name, searching() && done_ns < 0.0 && windows - windows_before >= 20,
          $sformatf("cal_done %b, inj_en %b, code %0d, %0d windows in 6 us", cal_done, inj_en, code,
                    windows - windows_before));
  endtask

  // ----------------------------------------------------------------------
  // Sweeps
  // ----------------------------------------------------------------------

  integer sweep_failed;

  // The carrier arrives at every 20 ns from en to 1300 ns, which covers
  // the whole search, and must end within one code of the code that the
  // same carrier gets from en onwards.
  task automatic arrival_sweep(input string corner, input real carrier, input real top, input real bottom);
    integer reference_code, cases;
    real    arrive, latest;
    string  misses;

    scene(carrier, 150.0, top, bottom, 40.0);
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
        misses = {misses, $sformatf(" %0.0f ns: code %0d, cal_done %b;", arrive, code, cal_done)};
      end else if (done_ns - arrive > latest) begin
        latest = done_ns - arrive;
      end
    end
    check($sformatf("late carrier, %s, %0.0f MHz", corner, carrier / 1e6), sweep_failed == 0,
          $sformatf("%0d of %0d arrivals within one code of code %0d, done %0.0f ns after arrival at most%s",
                    cases - sweep_failed, cases, reference_code, latest, misses));
  endtask

  // en falls for 50 ns at every 50 ns of the search and just after it,
  // and the wake-up from the second edge must end as one from a single
  // edge.
  task automatic enable_sweep(input real carrier);
    integer reference_code, cases;
    real    drop;
    string  misses;

    scene(carrier, 150.0, TtTop, TtBottom, 40.0);
    wake(0.0, -1.0, 0.0, 0.0, 4000.0);
    reference_code = code;

    sweep_failed = 0;
    cases  = 0;
    misses = "";
    for (drop = 50.0; drop <= 1100.0; drop = drop + 50.0) begin
      wake(0.0, -1.0, drop, 50.0, 4000.0);
      cases = cases + 1;
      if (!calibrated(reference_code)) begin
        sweep_failed = sweep_failed + 1;
        misses = {misses, $sformatf(" %0.0f ns: code %0d, cal_done %b;", drop, code, cal_done)};
      end
    end
    check($sformatf("re-enable during the search, %0.0f MHz", carrier / 1e6), sweep_failed == 0,
          $sformatf("%0d of %0d within one code of code %0d%s", cases - sweep_failed, cases, reference_code,
                    misses));
  endtask

  // ----------------------------------------------------------------------
  // Cases
  // ----------------------------------------------------------------------

  initial begin
    en = 1'b1;
    #50;

    // reset
    en = 1'b0;
    #1;
    checking = 1'b1;
    check("reset values",
          code === 5'd0 && inj_en === 1'b0 && rf_en === 1'b1 && win === 1'b0 && clr === 1'b1
          && cal_done === 1'b0,
          "");

    // carrier from en, band edges and centre at each corner's tank
    from_start("902 MHz, tt tank", 902e6, TtTop, TtBottom, 40.0);
    from_start("915 MHz, tt tank", 915e6, TtTop, TtBottom, 40.0);
    from_start("928 MHz, tt tank", 928e6, TtTop, TtBottom, 40.0);
    from_start("902 MHz, ss tank", 902e6, SsTop, SsBottom, 40.0);
    from_start("928 MHz, ss tank", 928e6, SsTop, SsBottom, 40.0);
    from_start("902 MHz, ff tank", 902e6, FfTop, FfBottom, 40.0);
    from_start("928 MHz, ff tank", 928e6, FfTop, FfBottom, 40.0);

    // tanks off the plan
    from_start("915 MHz, tank at 940 MHz at code 0", 915e6, 940e6, 751e6, 40.0);
    from_start("928 MHz, tank at 1170 MHz at code 0", 928e6, 1170e6, 935e6, 40.0);
    from_start("902 MHz, tank at 905 MHz at code 0", 902e6, 905e6, 723e6, 40.0);
    from_start("915 MHz, tank slow at 900 MHz at code 0", 915e6, 900e6, 719e6, 40.0);
    from_start("915 MHz, tank fast at 1200 MHz at code 0", 915e6, 1200e6, 959e6, 40.0);
    from_start("count saturates, tank at 2600 MHz at code 0", 915e6, 2600e6, 2077e6, 40.0);

    // late oscillator start
    from_start("late start in first check window", 915e6, TtTop, TtBottom, 115.0);
    from_start("late start after 3 check windows", 915e6, TtTop, TtBottom, 300.0);
    from_start("late start in first step", 902e6, 985e6, 787e6, 1040.0);

    // sleep and wake again
    from_start("second wake-up", 915e6, TtTop, TtBottom, 40.0);

    // no carrier, and one weaker than the leak
    without("no carrier, tt tank", 0.0, TtTop, TtBottom);
    without("no carrier, ss tank", 0.0, SsTop, SsBottom);
    without("no carrier, ff tank", 0.0, FfTop, FfBottom);
    without("carrier of 5 mV, below the leak", 5.0, TtTop, TtBottom);

    // carrier arriving during the search
    arrival_sweep("tt tank", 902e6, TtTop, TtBottom);
    arrival_sweep("tt tank", 928e6, TtTop, TtBottom);
    arrival_sweep("ss tank", 902e6, SsTop, SsBottom);
    arrival_sweep("ss tank", 928e6, SsTop, SsBottom);
    arrival_sweep("ff tank", 902e6, FfTop, FfBottom);
    arrival_sweep("ff tank", 928e6, FfTop, FfBottom);

    // carrier lost before the carrier test passes: the search goes on
    // clocked by the leak
    scene(928e6, 150.0, TtTop, TtBottom, 40.0);
    wake(0.0, 100.0, 0.0, 0.0, 6000.0);
    check("carrier lost at 100 ns", searching() && done_ns < 0.0,
          $sformatf("cal_done %b, inj_en %b", cal_done, inj_en));

    // Lost after the first step, the carrier leaves the later bits to the
    // tank's own count, which the logic cannot tell from a carrier near
    // the tank. The search ends and cal_done rises, with no bound on the
    // code.
    wake(0.0, 600.0, 0.0, 0.0, 6000.0);
    check("carrier lost at 600 ns", cal_done === 1'b1 && inj_en === 1'b1,
          $sformatf("cal_done %b, code %0d", cal_done, code));

    // re-enable at any moment of the search
    enable_sweep(902e6);
    enable_sweep(928e6);

    check("no unknown output", unknowns == 0, $sformatf("%0d unknown samples", unknowns));
`ifndef GATE_LEVEL
    check("count and bits match gated edges", count_errors == 0,
          $sformatf("%0d of %0d reads wrong", count_errors, reads));
`endif

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
