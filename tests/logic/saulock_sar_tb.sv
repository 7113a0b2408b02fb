// ----------------------------------------------------------------------
// saulock_sar_tb.sv  quick self-check of the calibration logic
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

module saulock_sar_tb;

  // ----------------------------------------------------------------------
  // Stimulus settings
  // ----------------------------------------------------------------------

  localparam real BankStep = 0.0222;   // (1034/796)^2 - 1 over 31 codes

  real    carrier_hz = 915e6;
  real    centre_hz  = 1034e6;         // tank at code 0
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
  // Carrier, carrier slicer and its prescaler
  // ----------------------------------------------------------------------

  logic carrier = 1'b0;
  logic carrier_q1, carrier_q2;
  wire  slicer_on;

  always #(0.5e9 / carrier_hz) carrier = ~carrier;

  // The self-biased slicer takes about 20 ns to run after its enable.
  assign #(20.0, 0.0) slicer_on = en & rf_en;

  always @(negedge carrier or negedge slicer_on)
    if (!slicer_on) carrier_q1 <= 1'b0;
    else            carrier_q1 <= ~carrier_q1;

  always @(negedge carrier_q1 or negedge slicer_on)
    if (!slicer_on) carrier_q2 <= 1'b0;
    else            carrier_q2 <= ~carrier_q2;

  assign clk = carrier_q2;

  // ----------------------------------------------------------------------
  // Oscillator and its gated prescaler
  // ----------------------------------------------------------------------

  logic osc = 1'b0;
  logic osc_running = 1'b0;
  integer edges;

  function automatic real tank_hz(input integer bank);
    return centre_hz / $sqrt(1.0 + bank * BankStep);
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
  // Checks
  // ----------------------------------------------------------------------

  integer count_errors = 0;
  integer unknowns     = 0;
  integer reads        = 0;

  function automatic integer expected_count(input integer n);
    return (n < 256) ? n : 252 + n % 4;
  endfunction

  // The count and bit checks look inside the RTL, so a gate netlist skips them.
`ifndef GATE_LEVEL
  // count read against the edges that entered the gate, and the bit kept
  logic [4:0] trial_read = '0;
  logic       keep_read  = 1'b0;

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
      if (dut.state == dut.Search && !dut.retry) begin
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

  // The search keeps a bit while the tank counts at least 128 cycles, so
  // it aims at the code nearest the carrier, within one code either way.
  function automatic integer target_code();
    integer bank;
    target_code = 0;
    for (bank = 1; bank < 32; bank = bank + 1)
      if ($abs(tank_hz(bank) - carrier_hz) < $abs(tank_hz(target_code) - carrier_hz)) target_code = bank;
  endfunction

  task automatic check(input string name, input bit ok, input string detail);
    if (ok) passed = passed + 1;
    else    failed = failed + 1;
    $display("%s  %-34s %s", ok ? "pass" : "FAIL", name, detail);
  endtask

  // ----------------------------------------------------------------------
  // One wake-up
  // ----------------------------------------------------------------------

  task automatic wake(input string name, input real carrier, input real centre, input real delay);
    realtime start, done_at;
    integer  target, chosen, errors_before;
    string   detail;

    carrier_hz = carrier;
    centre_hz  = centre;
    osc_delay  = delay;
    errors_before = count_errors;

    en = 1'b0;
    #200;
    en = 1'b1;
    start = $realtime;

    fork
      wait (cal_done === 1'b1);
      #4000;
    join_any
    disable fork;
    done_at = $realtime - start;
    #100;

    target = target_code();
    chosen = code;
    $sformat(detail, "code %0d, target %0d, done at %0.0f ns, %0.2f%% off",
             code, target, done_at, (tank_hz(code) / carrier_hz - 1.0) * 100.0);
    check(name,
          cal_done === 1'b1 && inj_en === 1'b1 && rf_en === 1'b0 && win === 1'b0 && clr === 1'b1
          && chosen >= target - 1 && chosen <= target + 1 && count_errors == errors_before,
          detail);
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

    // centre frequencies
    wake("915 MHz, tank at 1034 MHz",  915e6, 1034e6,  40.0);
    wake("902 MHz, tank at 1034 MHz",  902e6, 1034e6,  40.0);
    wake("928 MHz, tank at 1034 MHz",  928e6, 1034e6,  40.0);
    wake("915 MHz, tank at 940 MHz",   915e6,  940e6,  40.0);
    wake("928 MHz, tank at 1170 MHz",  928e6, 1170e6,  40.0);
    wake("902 MHz, tank at 905 MHz",   902e6,  905e6,  40.0);
    wake("915 MHz, tank slow at 900 MHz", 915e6, 900e6, 40.0);
    wake("915 MHz, tank fast at 1200 MHz", 915e6, 1200e6, 40.0);
    wake("count saturates, tank at 2600 MHz", 915e6, 2600e6, 40.0);

    // late start
    wake("late start in first check window", 915e6, 1034e6, 115.0);
    wake("late start after 3 check windows", 915e6, 1034e6, 300.0);
    wake("late start in first step",         902e6,  985e6, 1040.0);

    // sleep and wake again
    wake("second wake-up",             915e6, 1034e6,  40.0);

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
