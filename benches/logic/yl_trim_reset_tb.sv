`timescale 1ns / 1ps

module yl_trim_reset_tb;

  // one copy with its inputs unknown, one with them floating
  logic sclk, sdi, sload, rst_n;
  wire  sclk_open, sdi_open, sload_open;
  logic rst_n_open;

  logic sdo_unknown, sdo_open;
  logic [2:0] drift_unknown, drift_open;
  logic [4:0] trim_unknown, trim_open;

  yl_trim unknown_inputs (
    .SCLK(sclk),
    .SDI(sdi),
    .SLOAD(sload),
    .RST_N(rst_n),
    .SDO(sdo_unknown),
    .DRIFT(drift_unknown),
    .TRIM(trim_unknown)
  );

  yl_trim open_inputs (
    .SCLK(sclk_open),
    .SDI(sdi_open),
    .SLOAD(sload_open),
    .RST_N(rst_n_open),
    .SDO(sdo_open),
    .DRIFT(drift_open),
    .TRIM(trim_open)
  );

  int unknown_outputs = 0;

  task automatic count(input string where, input string copy, input logic [8:0] outputs);
    string name;
    for (int index = 0; index < 9; index++)
      if ($isunknown(outputs[index])) begin
        unknown_outputs++;
        if (index == 8) name = "SDO";
        else if (index >= 5) name = $sformatf("DRIFT[%0d]", index - 5);
        else name = $sformatf("TRIM[%0d]", index);
        $display("UNKNOWN %s, %s: %s is %b", where, copy, name, outputs[index]);
      end
  endtask

  task automatic count_both(input string where);
    count(where, "inputs unknown", {sdo_unknown, drift_unknown, trim_unknown});
    count(where, "inputs floating", {sdo_open, drift_open, trim_open});
  endtask

  initial begin
    sclk = 1'bx;
    sdi = 1'bx;
    sload = 1'bx;
    rst_n = 1'bx;
    rst_n_open = 1'bz;

    #20;
    rst_n = 1'b0;
    rst_n_open = 1'b0;
    #20 count_both("after reset");

    // unknown edges while the reset is held
    sclk = 1'b1;
    sload = 1'b1;
    #20 sclk = 1'bx;
    sload = 1'bz;
    #20 count_both("after unknown edges in reset");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
