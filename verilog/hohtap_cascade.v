(* blackbox *)
module hohtap_cascade (
    input  wire vin,
    input  wire qmode,
    input  wire ibias,
    output wire vtap1,
    output wire vtap2,
    output wire vtap3,
    output wire vtap4,
    output wire vtap5,
    output wire vtap6,
    output wire vtap7,
    output wire vtap8,
    output wire iout1,
    output wire iout2,
    output wire iout3,
    output wire iout4,
    output wire iout5,
    output wire iout6,
    output wire iout7,
    output wire iout8
`ifdef USE_POWER_PINS
  , inout  wire vdd
  , inout  wire vss
`endif
);
endmodule
