// ----------------------------------------------------------------------
// saulock_model.sv  real-number model around the calibration logic
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

// The analog blocks of saulock around the logic as it ships: the tank
// with its bank and injection, the carrier slicer and its prescaler, and
// the gated oscillator prescaler. The logic is the module saulock_sar,
// which the synthesised gate netlist of the same name can replace. The
// analog blocks run while en and por_n are both high, as the circuit's
// do.
//
// Every number comes from a parameter file read at run time by
// load_params (see the task for its format). A bench then sets the
// carrier with set_carrier, switch_carrier and set_origin, and may
// replace the table's tank by a span with set_span (back with
// clear_span) and its start delay with set_start. free_hz(code) gives
// the free-running tank of the table or the span.

module saulock_model (
  input  logic       en,
  input  logic       por_n,       // power-on reset, active low
  output logic       clk_out,     // the tank's square wave
  output logic       cal_done,
  output logic [4:0] code,
  output logic       inj_en,
  output logic       rf_en,
  output logic       win,
  output logic       clr,
  output logic       clk          // the logic's clock, the carrier prescaler's q2
);

  localparam real TwoPi = 6.283185307179586;

  // ----------------------------------------------------------------------
  // Parameters, from the file
  // ----------------------------------------------------------------------

  string corner        = "";
  real   free_table [0:31];       // Hz, free-running tank at each code

  // w_lock / w_osc in %, at a carrier peak of lock_mv. w_lock is fitted
  // to the measured holding range of the extracted core, which holds lock
  // well past the quarter-cycle phase where Adler's equation loses it, so
  // it is not derived from the injection ratio. Its scaling with the
  // carrier's amplitude is an assumption (linear), used only away from
  // the measured amplitude lock_mv.
  real   lock_pct      = 0.0;
  real   lock_mv       = 0.0;

  real   start_ns      = 0.0;     // first tank cycle after enable rises
  real   leak_mv       = 0.0;     // peak of the tank's own signal at rf_in
  real   onset_mv      = 0.0;     // least peak that gives the carrier slicer an edge
  real   threshold_mv  = 0.0;     // least peak the carrier slicer squares every cycle
  real   slicer_ns     = 0.0;     // carrier slicer's start after its enable
  bit    loaded        = 1'b0;

  // Span that replaces the table, for tanks off the plan
  bit    span_on       = 1'b0;
  real   span_top_hz   = 0.0;
  real   span_bottom_hz = 0.0;

  // ----------------------------------------------------------------------
  // Carrier, as the bench sets it
  // ----------------------------------------------------------------------

  real   carrier_hz    = 0.0;
  real   carrier_mv    = 0.0;
  bit    carrier_on    = 1'b0;
  real   origin_ns     = 0.0;     // the carrier's phase is 0 here
  event  carrier_changed;

  // ----------------------------------------------------------------------
  // Parameter file
  // ----------------------------------------------------------------------

  // One parameter a line: "name value", or "free_hz CODE VALUE" for each
  // of the 32 codes; '#' starts a comment. An unknown name, a value that
  // is not a number, a name given twice, a missing name or code and an
  // unreadable file are fatal. Loading ends a span and a start delay that
  // a bench set.
  task automatic load_params(input string file);
    integer fd, n, line_no, bank, i;
    string  line, name, word, rest, missing;
    real    value;
    bit     seen_code [0:31];
    bit     twice;
    bit     seen_corner, seen_lock_pct, seen_lock_mv, seen_start, seen_leak, seen_onset, seen_threshold, seen_slicer;

    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "saulock_model: cannot read the parameter file %s", file);

    for (bank = 0; bank < 32; bank = bank + 1) seen_code[bank] = 1'b0;
    {seen_corner, seen_lock_pct, seen_lock_mv, seen_start, seen_leak, seen_onset, seen_threshold, seen_slicer} = '0;
    line_no = 0;

    while ($fgets(line, fd) > 0) begin
      line_no = line_no + 1;
      for (i = 0; i < line.len(); i = i + 1)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else        line = line.substr(0, i - 1);
          break;
        end
      if ($sscanf(line, "%s", name) <= 0) continue;

      if (name == "free_hz") begin
        n = $sscanf(line, "%s %s %f %s", name, word, value, rest);
        if (n != 3 || $sscanf(word, "%d", bank) != 1 || $sformatf("%0d", bank) != word || bank < 0 || bank > 31)
          $fatal(1, "saulock_model: %s line %0d: expected 'free_hz CODE VALUE' with CODE 0 to 31", file, line_no);
        if (seen_code[bank]) $fatal(1, "saulock_model: %s line %0d: free_hz %0d given twice", file, line_no, bank);
        if (value <= 0.0) $fatal(1, "saulock_model: %s line %0d: free_hz must be positive", file, line_no);
        seen_code[bank]  = 1'b1;
        free_table[bank] = value;
      end else if (name == "corner") begin
        if ($sscanf(line, "%s %s %s", name, word, rest) != 2)
          $fatal(1, "saulock_model: %s line %0d: expected 'corner NAME'", file, line_no);
        if (seen_corner) $fatal(1, "saulock_model: %s line %0d: corner given twice", file, line_no);
        seen_corner = 1'b1;
        corner = word;
      end else begin
        if ($sscanf(line, "%s %f %s", name, value, rest) != 2)
          $fatal(1, "saulock_model: %s line %0d: expected 'name number'", file, line_no);
        twice = 1'b0;
        if (name == "lock_pct") begin
          twice = seen_lock_pct;  seen_lock_pct  = 1'b1; lock_pct     = value;
        end else if (name == "lock_mv") begin
          twice = seen_lock_mv;   seen_lock_mv   = 1'b1; lock_mv      = value;
        end else if (name == "start_ns") begin
          twice = seen_start;     seen_start     = 1'b1; start_ns     = value;
        end else if (name == "leak_mv") begin
          twice = seen_leak;      seen_leak      = 1'b1; leak_mv      = value;
        end else if (name == "onset_mv") begin
          twice = seen_onset;     seen_onset     = 1'b1; onset_mv     = value;
        end else if (name == "threshold_mv") begin
          twice = seen_threshold; seen_threshold = 1'b1; threshold_mv = value;
        end else if (name == "slicer_ns") begin
          twice = seen_slicer;    seen_slicer    = 1'b1; slicer_ns    = value;
        end else begin
          $fatal(1, "saulock_model: %s line %0d: unknown parameter %s", file, line_no, name);
        end
        if (twice) $fatal(1, "saulock_model: %s line %0d: %s given twice", file, line_no, name);
        if (value < 0.0) $fatal(1, "saulock_model: %s line %0d: %s must not be negative", file, line_no, name);
      end
    end
    $fclose(fd);

    missing = "";
    if (!seen_corner)    missing = {missing, " corner"};
    if (!seen_lock_pct)  missing = {missing, " lock_pct"};
    if (!seen_lock_mv)   missing = {missing, " lock_mv"};
    if (!seen_start)     missing = {missing, " start_ns"};
    if (!seen_leak)      missing = {missing, " leak_mv"};
    if (!seen_onset)     missing = {missing, " onset_mv"};
    if (!seen_threshold) missing = {missing, " threshold_mv"};
    if (!seen_slicer)    missing = {missing, " slicer_ns"};
    for (bank = 0; bank < 32; bank = bank + 1)
      if (!seen_code[bank]) missing = {missing, $sformatf(" free_hz %0d", bank)};
    if (missing != "") $fatal(1, "saulock_model: %s lacks%s", file, missing);
    if (lock_mv <= 0.0) $fatal(1, "saulock_model: %s: lock_mv must be positive", file);
    if (onset_mv > threshold_mv) $fatal(1, "saulock_model: %s: onset_mv above threshold_mv", file);

    span_on = 1'b0;
    loaded  = 1'b1;
  endtask

  // ----------------------------------------------------------------------
  // Bench controls
  // ----------------------------------------------------------------------

  // carrier frequency and peak at rf_in; it reaches rf_in only while on
  task automatic set_carrier(input real hz, input real mv);
    if (hz <= 0.0 || mv < 0.0) $fatal(1, "saulock_model: carrier of %g Hz and %g mV", hz, mv);
    carrier_hz = hz;
    carrier_mv = mv;
    -> carrier_changed;
  endtask

  task automatic switch_carrier(input bit on);
    carrier_on = on;
    -> carrier_changed;
  endtask

  // time in ns at which the carrier's phase is 0
  task automatic set_origin(input real ns);
    origin_ns = ns;
    -> carrier_changed;
  endtask

  // a tank from top_hz at code 0 to bottom_hz at code 31, 1/f^2 linear in
  // code, in place of the table
  task automatic set_span(input real top_hz, input real bottom_hz);
    if (top_hz <= 0.0 || bottom_hz <= 0.0) $fatal(1, "saulock_model: span %g to %g Hz", top_hz, bottom_hz);
    span_on        = 1'b1;
    span_top_hz    = top_hz;
    span_bottom_hz = bottom_hz;
  endtask

  task automatic clear_span();
    span_on = 1'b0;
  endtask

  // the tank's first cycle, ns after enable rises, from the next rise on
  task automatic set_start(input real ns);
    if (ns < 0.0) $fatal(1, "saulock_model: start delay of %g ns", ns);
    start_ns = ns;
  endtask

  // ----------------------------------------------------------------------
  // Tank
  // ----------------------------------------------------------------------

  // f_free(code)
  function automatic real free_hz(input integer bank);
    if (span_on)
      return span_top_hz / $sqrt(1.0 + bank * ((span_top_hz / span_bottom_hz) ** 2 - 1.0) / 31.0);
    return free_table[bank];
  endfunction

  // theta_in = f_in * (t - t_origin), in cycles
  function automatic real carrier_phase(input real t_ns);
    return carrier_hz * (t_ns - origin_ns) * 1e-9;
  endfunction

  // Instantaneous tank frequency, dtheta_osc/dt. With injection, Adler's
  // equation
  //   dphi/dt = (w_osc - w_in) - w_lock sin(phi),  phi = 2 pi (theta_osc - theta_in)
  // gives 2 pi dtheta_osc/dt = w_osc - w_lock sin(phi), with
  //   w_lock = 2 pi f_free(code) lock_pct/100 (carrier_mv / lock_mv).
  function automatic real tank_hz(input real t_ns, input real theta_osc);
    real w_osc, w_lock, phi;
    if ($isunknown(code))
      $fatal(1, "saulock_model: code %b unknown while the tank runs, at %0t", code, $realtime);
    w_osc = TwoPi * free_hz(code);
    if (inj_en === 1'b1 && carrier_on && carrier_mv > 0.0) begin
      w_lock = w_osc * lock_pct / 100.0 * (carrier_mv / lock_mv);
      phi    = TwoPi * (theta_osc - carrier_phase(t_ns));
      return (w_osc - w_lock * $sin(phi)) / TwoPi;
    end
    return w_osc / TwoPi;
  endfunction

  // One half cycle by the midpoint rule: the half-period predicted from
  // the frequency now gives the mid phase, where the frequency is taken
  // again for the step. The code, inj_en and the carrier are read at the
  // step's start, so a change acts from the next half cycle.
  function automatic real half_period_ns(input real t_ns, input real theta_osc);
    real f_now, f_mid;
    f_now = tank_hz(t_ns, theta_osc);
    if (f_now <= 0.0) $fatal(1, "saulock_model: tank frequency %g Hz at %0t", f_now, $realtime);
    f_mid = tank_hz(t_ns + 0.25e9 / f_now, theta_osc + 0.25);
    if (f_mid <= 0.0) $fatal(1, "saulock_model: tank frequency %g Hz at %0t", f_mid, $realtime);
    return 0.5e9 / f_mid;
  endfunction

  // analog enable
  wire enable = en & por_n;

  real theta_osc = 0.0;           // cycles since the tank started
  real edge_ns   = 0.0;           // time of the next tank edge
  real tank_edge_ns = 0.0;        // exact time of the last tank edge
  bit  running   = 1'b0;

  always @(posedge enable)
    if (!loaded) $fatal(1, "saulock_model: enable rose before any parameter file was loaded");

  // The tank starts start_ns after enable rises, from phase 0 (a rising
  // edge of clk_out), and stops when enable falls.
  initial begin
    clk_out = 1'b0;
    forever begin
      @(posedge enable);
      fork
        begin
          #(start_ns);
          running   = 1'b1;
          theta_osc = 0.0;
          edge_ns   = $realtime;
          tank_edge_ns = edge_ns;
          clk_out   = 1'b1;
          forever begin
            edge_ns = edge_ns + half_period_ns(edge_ns, theta_osc);
            #(edge_ns - $realtime);
            theta_osc = theta_osc + 0.5;
            tank_edge_ns = edge_ns;
            clk_out   = ~clk_out;
          end
        end
        @(negedge enable);
      join_any
      disable fork;
      running = 1'b0;
      clk_out = 1'b0;
    end
  end

  // ----------------------------------------------------------------------
  // Carrier
  // ----------------------------------------------------------------------

  // The carrier squared, high while its sine is at or above 0: it rises
  // at phase 0 mod 1 and falls at phase 1/2 mod 1. Its edges come from
  // the phase, so they do not drift.
  logic carrier_sq = 1'b0;
  real  carrier_edge_ns = 0.0;    // exact time of its last edge

  initial forever begin
    if (!carrier_on) begin
      carrier_sq = 1'b0;
      @(carrier_changed);
    end else begin
      fork
        begin : edges
          longint half;
          half = longint'($floor(2.0 * carrier_phase($realtime)));
          carrier_edge_ns = $realtime;
          carrier_sq = (half % 2 == 0);
          forever begin
            half = half + 1;
            #(origin_ns + half * 0.5e9 / carrier_hz - $realtime);
            carrier_edge_ns = origin_ns + half * 0.5e9 / carrier_hz;
            carrier_sq = ~carrier_sq;
          end
        end
        @(carrier_changed);
      join_any
      disable fork;
    end
  end

  // ----------------------------------------------------------------------
  // Carrier slicer and its prescaler
  // ----------------------------------------------------------------------

  // The slicer runs slicer_ns after enable and rf_en are both high, and
  // stops at once when either falls.
  wire  slicer_enable = enable & rf_en;
  logic slicer_on = 1'b0;

  initial forever begin
    slicer_on = 1'b0;
    wait (slicer_enable === 1'b1);
    fork
      #(slicer_ns);
      wait (slicer_enable !== 1'b1);
    join_any
    disable fork;
    if (slicer_enable === 1'b1) begin
      slicer_on = 1'b1;
      wait (slicer_enable !== 1'b1);
    end
  end

  // The tank's leak adds to the carrier at rf_in, so the peak there is
  // |A_in + A_leak e^(j phi)|, phi = 2 pi (theta_osc - theta_in), which
  // beats while the tank is not locked. The slicer follows the stronger
  // of the two. A peak at or above the threshold gives an edge that
  // cycle, one at or below the onset none, and one between them a share
  // of the cycles that grows linearly from the onset to the threshold,
  // spread evenly.
  function automatic real rf_peak_mv(input real t_ns);
    real carrier, leak, phi;
    carrier = carrier_on ? carrier_mv : 0.0;
    leak    = running ? leak_mv : 0.0;
    if (carrier == 0.0 || leak == 0.0) return carrier + leak;
    phi     = TwoPi * (theta_osc + (t_ns - tank_edge_ns) * 1e-9 * free_hz(code) - carrier_phase(t_ns));
    return $sqrt(carrier ** 2 + leak ** 2 + 2.0 * carrier * leak * $cos(phi));
  endfunction

  function automatic real squared_share(input real peak_mv);
    if (peak_mv >= threshold_mv) return 1.0;
    if (peak_mv <= onset_mv)     return 0.0;
    return (peak_mv - onset_mv) / (threshold_mv - onset_mv);
  endfunction

  logic source_sq;
  real  credit = 0.0;
  logic sliced = 1'b0;

  assign source_sq = (carrier_on && carrier_mv > leak_mv) ? carrier_sq : (running & clk_out);

  always @(source_sq or slicer_on)
    if (!slicer_on || !source_sq) begin
      sliced = 1'b0;
    end else begin
      credit = credit + squared_share(rf_peak_mv($realtime));
      if (credit >= 1.0) begin
        credit = credit - 1.0;
        sliced = 1'b1;
      end
    end

  // two toggle stages on falling edges, held clear while the slicer is off
  logic carrier_q1 = 1'b0;
  logic carrier_q2 = 1'b0;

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

  // The window gate samples win at the tank's rising edge, and stage 1
  // toggles on the following falling edge when the gate is open. Stage 2
  // toggles on stage 1's falling edge. Both clear on clr and while enable
  // is low, as at power-up.
  logic gate   = 1'b0;
  logic osc_q1 = 1'b0;
  logic osc_q2 = 1'b0;

  always @(posedge clk_out or negedge enable)
    if (!enable) gate <= 1'b0;
    else         gate <= win;

  always @(negedge clk_out or posedge clr or negedge enable)
    if (clr || !enable) osc_q1 <= 1'b0;
    else if (gate)      osc_q1 <= ~osc_q1;

  always @(negedge osc_q1 or posedge clr or negedge enable)
    if (clr || !enable) osc_q2 <= 1'b0;
    else                osc_q2 <= ~osc_q2;

  // ----------------------------------------------------------------------
  // Calibration logic
  // ----------------------------------------------------------------------

  saulock_sar sar (
    .clk      (clk),
    .en       (en),
    .por_n    (por_n),
    .q1       (osc_q1),
    .q2       (osc_q2),
    .osc      (clk_out),
    .code     (code),
    .inj_en   (inj_en),
    .rf_en    (rf_en),
    .win      (win),
    .clr      (clr),
    .cal_done (cal_done)
  );

endmodule
