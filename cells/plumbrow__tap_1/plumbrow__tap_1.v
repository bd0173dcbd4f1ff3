// plumbrow__tap_1: behavioural model (functional only, no timing).
// Ports as its schematic and LEF: the rails only (the cell ties the bodies to them).
module plumbrow__tap_1 (
`ifdef USE_POWER_PINS
    inout  VGND,
    inout  VPWR
`endif
);
endmodule
