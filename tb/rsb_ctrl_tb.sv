`timescale 1ns / 10ps
module rsb_ctrl_tb;
  logic en, g1, g0;
  wire [5:0] y_rtl, y_gl;  // {s1, s1b, s2, s2b, pd, pdb}

  // rtl and gate-level views
  rsb_ctrl u_rtl (
      .en(en), .g1(g1), .g0(g0),
      .s1(y_rtl[5]), .s1b(y_rtl[4]), .s2(y_rtl[3]), .s2b(y_rtl[2]), .pd(y_rtl[1]), .pdb(y_rtl[0]));
  rsb_ctrl_gl u_gl (
      .en(en), .g1(g1), .g0(g0),
      .s1(y_gl[5]), .s1b(y_gl[4]), .s2(y_gl[3]), .s2b(y_gl[2]), .pd(y_gl[1]), .pdb(y_gl[0]));

  // reference from the specification, not from the RTL: {en, g1, g0} -> {s1, s1b, s2, s2b, pd, pdb}
  function automatic logic [5:0] ref_out(input logic [2:0] in);
    case (in)
      3'b000, 3'b001, 3'b010, 3'b011:
              ref_out = 6'b01_01_10;  // disabled, any code
      3'b100: ref_out = 6'b01_01_01;  // code 0, base only
      3'b101: ref_out = 6'b10_01_01;  // code 1, seg1
      3'b110: ref_out = 6'b01_10_01;  // code 2, seg2
      3'b111: ref_out = 6'b10_10_01;  // code 3, both
      default: ref_out = 6'bxxxxxx;   // not reached
    endcase
  endfunction

  function automatic string name_of(input int i);
    case (i)
      0: name_of = "s1";
      1: name_of = "s1b";
      2: name_of = "s2";
      3: name_of = "s2b";
      4: name_of = "pd";
      default: name_of = "pdb";
    endcase
  endfunction

  int fail_rtl = 0, fail_gl = 0, x_rtl = 0, x_gl = 0;
  int vec_rtl = 0, vec_gl = 0, reset_checks = 0, v;

  // compare one view
  task automatic check(input string view, input logic [5:0] y, input logic [5:0] exp,
                       input bit reset, inout int fails, inout int xs);
    for (int i = 0; i < 6; i++) begin
      if (y[5-i] !== exp[5-i]) begin
        if (reset && (y[5-i] === 1'bx || y[5-i] === 1'bz)) begin
          xs++;
          $display("UNKNOWN %s %s is %b with en g1 g0 %b %b %b (expected %b)", view, name_of(i),
                   y[5-i], en, g1, g0, exp[5-i]);
        end else begin
          fails++;
          $display("MISMATCH %s %s is %b with en g1 g0 %b %b %b (expected %b)", view, name_of(i),
                   y[5-i], en, g1, g0, exp[5-i]);
        end
      end
    end
  endtask

  task automatic apply_and_check(input logic e, input logic b1, input logic b0,
                                 input logic [5:0] exp, input bit reset);
    en = e; g1 = b1; g0 = b0;
    #5;
    check("rtl", y_rtl, exp, reset, fail_rtl, x_rtl);
    check("gates", y_gl, exp, reset, fail_gl, x_gl);
  endtask

  initial begin
    // reset test, en held low
    apply_and_check(1'b0, 1'bx, 1'bx, ref_out(3'b000), 1);
    apply_and_check(1'b0, 1'bz, 1'bz, ref_out(3'b000), 1);
    apply_and_check(1'b0, 1'bx, 1'b1, ref_out(3'b000), 1);
    apply_and_check(1'b0, 1'b1, 1'bx, ref_out(3'b000), 1);
    reset_checks += 4;
    // known codes, then disabled again
    for (int c = 0; c < 4; c++) begin
      apply_and_check(1'b1, c[1], c[0], ref_out(3'(4 + c)), 1);
      reset_checks++;
    end
    apply_and_check(1'b0, 1'bx, 1'bx, ref_out(3'b000), 1);
    reset_checks++;

    // every input, both directions
    for (int k = 0; k < 16; k++) begin
      v = (k < 8) ? k : 15 - k;
      apply_and_check(v[2], v[1], v[0], ref_out(3'(v)), 0);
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
