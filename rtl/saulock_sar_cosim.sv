// ----------------------------------------------------------------------
// saulock_sar_cosim.sv  saulock_sar with vector ports for d_cosim
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module saulock_sar_cosim (
  input  logic [5:0] in,
  output logic [9:0] out
);

  // d_cosim maps the first node of its list to the top bit
  wire clk   = in[5];
  wire en    = in[4];
  wire por_n = in[3];
  wire q1    = in[2];
  wire q2    = in[1];
  wire osc   = in[0];

  logic [4:0] code;
  logic       inj_en, rf_en, win, clr, cal_done;

  // Power-on reset for simulation only. The shim sets every input to 0
  // before the processes wait, so an en or por_n held low from time 0
  // gives no edge. Both are forced high for 1 ps, then en is forced low
  // for 1 ps, so that the clear of the logic sees one falling edge
  // whatever the circuit starts with.
  logic power_on_high = 1'b1;
  logic power_on_low  = 1'b0;

  initial begin
    #0.001 power_on_high = 1'b0;
           power_on_low  = 1'b1;
    #0.001 power_on_low  = 1'b0;
  end

  saulock_sar logic_core (
    .clk      (clk),
    .en       (power_on_high | (en & ~power_on_low)),
    .por_n    (power_on_high | por_n),
    .q1       (q1),
    .q2       (q2),
    .osc      (osc),
    .code     (code),
    .inj_en   (inj_en),
    .rf_en    (rf_en),
    .win      (win),
    .clr      (clr),
    .cal_done (cal_done)
  );

  assign out = {code, inj_en, rf_en, win, clr, cal_done};

endmodule
