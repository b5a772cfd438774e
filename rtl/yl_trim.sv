// serial trim register of yl_ldo_top, on VDIG
module yl_trim (
    input  logic       SCLK,
    input  logic       SDI,
    input  logic       SLOAD,
    input  logic       RST_N,
    output logic       SDO,
    output logic [4:0] TRIM
);

  logic [4:0] shift;

  // TRIM[4] enters first and ends in shift[4] after five clocks
  always_ff @(posedge SCLK or negedge RST_N)
    if (!RST_N) shift <= 5'b00000;
    else        shift <= {shift[3:0], SDI};

  always_ff @(posedge SLOAD or negedge RST_N)
    if (!RST_N) TRIM <= 5'b00000;
    else        TRIM <= shift;

  assign SDO = shift[4];

endmodule
