// rsb_ctrl: enable and gain-code decoder of the rowsensebuffer.
//
// The pins en, g1, g0 are static: a register of the accelerator drives them, and they change
// only when the gain code is reprogrammed or the buffer is enabled. The decoder is therefore
// combinational, with no clock and no state.
//
// The gain core's bottom device has two switched segments (seg1 of G/3, seg2 of 2G/3), so
// code c = {g1, g0} gives A = 1 + c/3: bit 0 selects seg1, bit 1 selects seg2. Each segment's
// gate is switched by a transmission gate pair, which needs both polarities (s to the bus,
// sb to vbb). The bias block and the OTA take both polarities of power-down.
module rsb_ctrl (
    input  logic en,   // 1: buffer on; 0: bias and OTA powered down, every segment parked
    input  logic g1,   // gain code, bit 1 (seg2, 2G/3)
    input  logic g0,   // gain code, bit 0 (seg1, G/3)
    output logic s1,   // seg1 gate to its half's bus
    output logic s1b,  // seg1 gate to vbb
    output logic s2,   // seg2 gate to its half's bus
    output logic s2b,  // seg2 gate to vbb
    output logic pd,   // power-down, high while disabled
    output logic pdb   // its complement
);
  // Each select is gated by en: while disabled the code pins may be undriven or unknown (the
  // register not yet loaded), and every segment must then sit on vbb (s = 0, sb = 1), a defined
  // state whatever the register holds. en = 0 forces the selects whatever g1, g0 are, also in
  // simulation (0 & x = 0).
  assign s1  = en & g0;
  assign s2  = en & g1;
  // The complements are decoded separately rather than taken from the pins by the analog side:
  // the two switches of a pair must never both conduct in the steady state.
  assign s1b = ~s1;
  assign s2b = ~s2;
  // Power-down follows the enable alone. pdb is the pin itself here; the flow puts an input and
  // an output buffer between them (buffer_ports), so the bias block's gates do not load the pin.
  assign pd  = ~en;
  assign pdb = en;
endmodule
