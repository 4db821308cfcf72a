module rsb_ctrl (
    input  logic en,   // enable, active high
    input  logic g1,   // code bit 1, seg2
    input  logic g0,   // code bit 0, seg1
    input  logic sel,  // monitored rail, 1 for rail 1
    output logic s1,   // seg1 gate to the bus
    output logic s1b,  // seg1 gate to vbb
    output logic s2,   // seg2 gate to the bus
    output logic s2b,  // seg2 gate to vbb
    output logic pd,   // power-down, active high
    output logic pdb,
    output logic m0,   // rail 0 selectors on
    output logic m0b,
    output logic m1,   // rail 1 selectors on
    output logic m1b
);
  // segment selects
  // en gates both selects, so a disabled decoder parks every segment even with g1 and g0 unknown
  assign s1  = en & g0;
  assign s2  = en & g1;
  // the complements are decoded here, so the two switches of a pair never both conduct
  assign s1b = ~s1;
  assign s2b = ~s2;

  // power-down outputs
  assign pd  = ~en;
  assign pdb = en;

  // rail selects
  // en gates sel as it gates the code, and a disabled decoder keeps rail 0 selected with sel unknown
  assign m1  = en & sel;
  assign m0  = ~m1;
  assign m1b = ~m1;
  assign m0b = ~m0;
endmodule
