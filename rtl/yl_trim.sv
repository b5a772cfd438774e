// serial trim register of yl_ldo_top, on VDIG: one eight-bit frame, DRIFT[2] first, TRIM[0] last
module yl_trim (
    input  logic       SCLK,
    input  logic       SDI,
    input  logic       SLOAD,
    input  logic       RST_N,
    output logic       SDO,
    output logic [2:0] DRIFT,
    output logic [4:0] TRIM
);

  logic [7:0] shift;

  // DRIFT[2] enters first and ends in shift[7] after eight clocks
  always_ff @(posedge SCLK or negedge RST_N)
    if (!RST_N) shift <= 8'b00000000;
    else        shift <= {shift[6:0], SDI};

  always_ff @(posedge SLOAD or negedge RST_N)
    if (!RST_N) {DRIFT, TRIM} <= 8'b00000000;
    else        {DRIFT, TRIM} <= shift;

  assign SDO = shift[7];

endmodule
