`timescale 1ns / 10ps
module rsb_ctrl_tb;
  logic en, g1, g0, sel;
  wire [9:0] y_rtl, y_gl;  // {s1, s1b, s2, s2b, pd, pdb, m0, m0b, m1, m1b}

  // rtl and gate-level views
  rsb_ctrl u_rtl (
      .en(en), .g1(g1), .g0(g0), .sel(sel),
      .s1(y_rtl[9]), .s1b(y_rtl[8]), .s2(y_rtl[7]), .s2b(y_rtl[6]), .pd(y_rtl[5]), .pdb(y_rtl[4]),
      .m0(y_rtl[3]), .m0b(y_rtl[2]), .m1(y_rtl[1]), .m1b(y_rtl[0]));
  rsb_ctrl_gl u_gl (
      .en(en), .g1(g1), .g0(g0), .sel(sel),
      .s1(y_gl[9]), .s1b(y_gl[8]), .s2(y_gl[7]), .s2b(y_gl[6]), .pd(y_gl[5]), .pdb(y_gl[4]),
      .m0(y_gl[3]), .m0b(y_gl[2]), .m1(y_gl[1]), .m1b(y_gl[0]));

  // reference from the specification, not from the RTL
  // {en, g1, g0, sel} -> {s1, s1b, s2, s2b, pd, pdb, m0, m0b, m1, m1b}
  function automatic logic [9:0] ref_out(input logic [3:0] in);
    logic [5:0] code;
    logic [3:0] rail;
    case (in[3:1])
      3'b000, 3'b001, 3'b010, 3'b011:
              code = 6'b01_01_10;  // disabled, any code
      3'b100: code = 6'b01_01_01;  // code 0, base only
      3'b101: code = 6'b10_01_01;  // code 1, seg1
      3'b110: code = 6'b01_10_01;  // code 2, seg2
      3'b111: code = 6'b10_10_01;  // code 3, both
      default: code = 6'bxxxxxx;   // not reached
    endcase
    case ({in[3], in[0]})
      2'b00, 2'b01: rail = 4'b10_01;  // disabled, rail 0 whatever sel
      2'b10:        rail = 4'b10_01;  // rail 0
      2'b11:        rail = 4'b01_10;  // rail 1
      default:      rail = 4'bxxxx;   // not reached
    endcase
    ref_out = {code, rail};
  endfunction

  function automatic string name_of(input int i);
    case (i)
      0: name_of = "s1";
      1: name_of = "s1b";
      2: name_of = "s2";
      3: name_of = "s2b";
      4: name_of = "pd";
      5: name_of = "pdb";
      6: name_of = "m0";
      7: name_of = "m0b";
      8: name_of = "m1";
      default: name_of = "m1b";
    endcase
  endfunction

  int fail_rtl = 0, fail_gl = 0, x_rtl = 0, x_gl = 0;
  int vec_rtl = 0, vec_gl = 0, reset_checks = 0, v;

  // compare one view
  task automatic check(input string view, input logic [9:0] y, input logic [9:0] exp,
                       input bit reset, inout int fails, inout int xs);
    for (int i = 0; i < 10; i++) begin
      if (y[9-i] !== exp[9-i]) begin
        if (reset && (y[9-i] === 1'bx || y[9-i] === 1'bz)) begin
          xs++;
          $display("UNKNOWN %s %s is %b with en g1 g0 sel %b %b %b %b (expected %b)", view, name_of(i),
                   y[9-i], en, g1, g0, sel, exp[9-i]);
        end else begin
          fails++;
          $display("MISMATCH %s %s is %b with en g1 g0 sel %b %b %b %b (expected %b)", view, name_of(i),
                   y[9-i], en, g1, g0, sel, exp[9-i]);
        end
      end
    end
  endtask

  task automatic apply_and_check(input logic e, input logic b1, input logic b0, input logic s,
                                 input logic [9:0] exp, input bit reset);
    en = e; g1 = b1; g0 = b0; sel = s;
    #5;
    check("rtl", y_rtl, exp, reset, fail_rtl, x_rtl);
    check("gates", y_gl, exp, reset, fail_gl, x_gl);
  endtask

  initial begin
    // reset test, en held low
    apply_and_check(1'b0, 1'bx, 1'bx, 1'bx, ref_out(4'b0000), 1);
    apply_and_check(1'b0, 1'bz, 1'bz, 1'bz, ref_out(4'b0000), 1);
    apply_and_check(1'b0, 1'bx, 1'b1, 1'b1, ref_out(4'b0000), 1);
    apply_and_check(1'b0, 1'b1, 1'bx, 1'b0, ref_out(4'b0000), 1);
    apply_and_check(1'b0, 1'b1, 1'b1, 1'bx, ref_out(4'b0000), 1);
    apply_and_check(1'b0, 1'b0, 1'b0, 1'bz, ref_out(4'b0000), 1);
    reset_checks += 6;
    // known pins, then disabled again
    for (int c = 0; c < 8; c++) begin
      apply_and_check(1'b1, c[2], c[1], c[0], ref_out(4'(8 + c)), 1);
      reset_checks++;
    end
    apply_and_check(1'b0, 1'bx, 1'bx, 1'bx, ref_out(4'b0000), 1);
    reset_checks++;

    // every input, both directions
    for (int k = 0; k < 32; k++) begin
      v = (k < 16) ? k : 31 - k;
      apply_and_check(v[3], v[2], v[1], v[0], ref_out(4'(v)), 0);
      vec_rtl++;
      vec_gl++;
    end

    // only the two figures may carry an equals sign, since sign-off reads "name = number"
    $display("rtl: %0d vectors, %0d failing bits, %0d unknown bits in the reset test",
             vec_rtl, fail_rtl, x_rtl);
    $display("gates: %0d vectors, %0d failing bits, %0d unknown bits in the reset test",
             vec_gl, fail_gl, x_gl);
    $display("reset test: %0d input states checked on each view", reset_checks);
    $display("failures = %0d", fail_rtl + fail_gl);
    $display("x_outputs = %0d", x_rtl + x_gl);
    $display("rsb_ctrl_tb done");
    $finish;
  end
endmodule
