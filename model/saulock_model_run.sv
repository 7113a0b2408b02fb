// ----------------------------------------------------------------------
// saulock_model_run.sv  model wake-ups over a sweep of channels
// ----------------------------------------------------------------------

`timescale 1ns / 1fs

// The carrier's sine starts at each channel's origin with phase 0 and
// en rises 20.1 ns later, as in the wakeup testbench. Event times go out
// in seconds from the origin, for the measurement of benches/model.tcl.

module saulock_model_run;

  localparam real EnNs   = 20.1;
  localparam real RunNs  = 1800.0;
  localparam real GapNs  = 200.0;

  logic       en;
  logic       por_n;
  wire        clk_out, cal_done, inj_en, rf_en, win, clr, clk;
  wire  [4:0] code;

  saulock_model model (.*);

  // ----------------------------------------------------------------------
  // Arguments
  // ----------------------------------------------------------------------

  function automatic string text_arg(input string name);
    string value;
    if (!$value$plusargs({name, "=%s"}, value) || value == "")
      $fatal(1, "saulock_model_run: +%s= is required", name);
    return value;
  endfunction

  function automatic real real_arg(input string name, input real default_value);
    string text, rest;
    real   value;
    if (!$value$plusargs({name, "=%s"}, text)) return default_value;
    if ($sscanf(text, "%f%s", value, rest) != 1)
      $fatal(1, "saulock_model_run: +%s=%s is not a number", name, text);
    return value;
  endfunction

  // ----------------------------------------------------------------------
  // Events of the running channel
  // ----------------------------------------------------------------------

  integer  fd = 0;
  realtime t0 = 0.0;
  realtime done_ns = -1.0;

  // The edges are written at the times that the model computed, which
  // the simulator's clock rounds to 1 fs.
  function automatic real seconds(input real ns);
    return (ns - t0) * 1e-9;
  endfunction

  always @(posedge en)               if (fd != 0) $fdisplay(fd, "en %.12e", seconds($realtime));
  always @(posedge clk_out)          if (fd != 0) $fdisplay(fd, "rise %.12e", seconds(model.tank_edge_ns));
  always @(negedge clk_out)          if (fd != 0) $fdisplay(fd, "fall %.12e", seconds(model.tank_edge_ns));

  // The carrier is switched on at its origin, where its phase is 0, so
  // every rising edge of its square is a rising zero crossing.
  always @(posedge model.carrier_sq) if (fd != 0) $fdisplay(fd, "carrier %.12e", seconds(model.carrier_edge_ns));

  always @(posedge cal_done)         if (fd != 0 && done_ns < 0.0) done_ns = $realtime - t0;

  // ----------------------------------------------------------------------
  // Channels
  // ----------------------------------------------------------------------

  initial begin
    string  params, out, path;
    real    vin_mv, first_hz, step_hz, fin, count;
    integer channels, channel;

    params   = text_arg("params");
    out      = text_arg("out");
    vin_mv   = real_arg("vin_mv", 150.0);
    first_hz = real_arg("first_hz", 902e6);
    step_hz  = real_arg("step_hz", 500e3);
    count    = real_arg("channels", 53.0);
    channels = $rtoi(count);
    if (channels < 1 || channels != count) $fatal(1, "saulock_model_run: +channels=%g is not a count", count);
    if (vin_mv <= 0.0 || first_hz <= 0.0) $fatal(1, "saulock_model_run: carrier of %g Hz and %g mV", first_hz, vin_mv);

    model.load_params(params);
    $display("model run: %s (corner %s), %0d channels from %.6g Hz in steps of %.6g Hz, %g mV",
             params, model.corner, channels, first_hz, step_hz, vin_mv);

    // power-up with the power-on reset low, released with en low
    en    = 1'bx;
    por_n = 1'b0;
    #1;
    en    = 1'b0;
    #10;
    por_n = 1'b1;
    #(GapNs);

    for (channel = 0; channel < channels; channel = channel + 1) begin
      fin  = first_hz + channel * step_hz;
      path = $sformatf("%s/channel_%02d.txt", out, channel);

      t0      = $realtime;
      done_ns = -1.0;
      fd = $fopen(path, "w");
      if (fd == 0) $fatal(1, "saulock_model_run: cannot write %s", path);

      model.set_carrier(fin, vin_mv);
      model.set_origin(t0);
      model.switch_carrier(1'b1);

      #(EnNs);
      en = 1'b1;
      #(RunNs - EnNs);

      // stop writing before en falls, which stops the tank
      $fclose(fd);
      fd = 0;
      if (done_ns < 0.0)
        $display("channel %02d fin_hz %.6e code %0d cal_done_ns -1", channel, fin, code);
      else
        $display("channel %02d fin_hz %.6e code %0d cal_done_ns %.4f", channel, fin, code, done_ns);
      if ($isunknown(code)) $fatal(1, "saulock_model_run: code unknown in channel %0d", channel);

      en = 1'b0;
      model.switch_carrier(1'b0);
      #(GapNs);
    end
    $finish;
  end

endmodule
