// Trims the model of a mismatch sample as the trim search does and prints "name = value" lines
module tb_trim #(
  parameter real eps_a = 0.08,
  parameter real eps_b = -0.05,
  parameter real eps_d = 0.02
);

  localparam real VX    = 0.5;
  localparam int  STEP  = 32;
  localparam int  RANGE = 63;

  // arbitrary shape for the zero-code check
  localparam real K_S     = 0.9923;
  localparam real VX_FS_S = 0.6187;
  localparam real VX_OS_S = 2.1e-3;
  localparam real VY_OS_S = -1.3e-3;
  localparam real VOUT_S  = 0.7e-3;
  localparam real A3X_S   = -0.183;
  localparam real A3Y_S   = 0.071;
  localparam real Q3_S    = -0.0264;

  real vx, vy, vout, vout_plain, vout_shaped;
  logic [6:0] ta, tb;

  phoquad #(.eps_a(eps_a), .eps_b(eps_b), .eps_d(eps_d)) dut (
    .vx(vx), .vy(vy), .ta(ta), .tb(tb), .vout(vout)
  );

  phoquad plain (
    .vx(vx), .vy(vy), .ta(7'd0), .tb(7'd0), .vout(vout_plain)
  );

  phoquad #(
    .K(K_S), .vx_fs(VX_FS_S), .vx_os(VX_OS_S), .vy_os(VY_OS_S), .vout_os(VOUT_S),
    .a3x(A3X_S), .a3y(A3Y_S), .q3(Q3_S)
  ) shaped (
    .vx(vx), .vy(vy), .ta(7'd0), .tb(7'd0), .vout(vout_shaped)
  );

  // The model as it was before the offsets, kept to the same operations so
  // that it can be compared bit for bit.
  function automatic real untrimmed(input real vx, vy, K, vx_fs, vx_os, vy_os,
                                    vout_os, a3x, a3y, q3);
    real u, x, w, ye, q;
    u  = vx - vx_os;
    x  = (u + a3x*u**3) / vx_fs;
    w  = vy - vy_os;
    ye = w + a3y*w**3;
    q  = x + q3*x**3;
    return K*vx_fs*q*ye + vout_os;
  endfunction

  function automatic logic [6:0] bus(input int code);
    logic [5:0] magnitude;
    magnitude = code < 0 ? -code : code;
    return {code > 0, magnitude};
  endfunction

  function automatic int nearest(input real value);
    return value < 0 ? -$rtoi(0.5 - value) : $rtoi(0.5 + value);
  endfunction

  // even curvature in vx at vy = +0.5 and -0.5 V
  task automatic curvatures(input int code_a, code_b, output real pos, neg);
    real high, low, mid;
    ta = bus(code_a);
    tb = bus(code_b);
    for (int side = 0; side < 2; side++) begin
      vy = side == 0 ? 0.5 : -0.5;
      vx = VX;
      #1 high = vout;
      vx = -VX;
      #1 low = vout;
      vx = 0.0;
      #1 mid = vout;
      if (side == 0) pos = high + low - 2*mid;
      else           neg = high + low - 2*mid;
    end
  endtask

  real zero_code [25];
  real c0_pos, c0_neg, ca_pos, ca_neg, cb_pos, cb_neg, c1_pos, c1_neg;
  real ga_pos, ga_neg, gb_pos, gb_neg, det, exact_a, exact_b;
  int  mismatches, changed, code_a, code_b;
  logic [6:0] sign_a [3] = '{7'd64, 7'd0, 7'd64};
  logic [6:0] sign_b [3] = '{7'd0, 7'd64, 7'd64};

  initial begin
    // zero code against the untrimmed formula
    ta = 0;
    tb = 0;
    mismatches = 0;
    for (int k = 0; k < 25; k++) begin
      vx = -0.5 + 0.25*(k / 5);
      vy = -0.5 + 0.25*(k % 5);
      #1;
      if ($realtobits(vout_plain) !=
          $realtobits(untrimmed(vx, vy, 1.0, 0.625, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)))
        mismatches++;
      if ($realtobits(vout_shaped) !=
          $realtobits(untrimmed(vx, vy, K_S, VX_FS_S, VX_OS_S, VY_OS_S, VOUT_S, A3X_S, A3Y_S, Q3_S)))
        mismatches++;
      zero_code[k] = vout;
    end
    $display("zero_code_points = %0d", 50);
    $display("zero_code_mismatches = %0d", mismatches);

    // sign bit alone, either knob and both
    mismatches = 0;
    for (int n = 0; n < 3; n++) begin
      ta = sign_a[n];
      tb = sign_b[n];
      for (int k = 0; k < 25; k++) begin
        vx = -0.5 + 0.25*(k / 5);
        vy = -0.5 + 0.25*(k % 5);
        #1;
        if ($realtobits(vout) != $realtobits(zero_code[k])) mismatches++;
      end
    end
    $display("sign_only_points = %0d", 75);
    $display("sign_only_mismatches = %0d", mismatches);

    // code 1 on knob A moves every point
    changed = 0;
    ta = bus(1);
    tb = 0;
    for (int k = 0; k < 25; k++) begin
      vx = -0.5 + 0.25*(k / 5);
      vy = -0.5 + 0.25*(k % 5);
      #1;
      if (vout != zero_code[k]) changed++;
    end
    $display("code_one_changed = %0d", changed);

    // search
    curvatures(0, 0, c0_pos, c0_neg);
    curvatures(STEP, 0, ca_pos, ca_neg);
    curvatures(0, STEP, cb_pos, cb_neg);
    ga_pos = (ca_pos - c0_pos)/STEP;
    ga_neg = (ca_neg - c0_neg)/STEP;
    gb_pos = (cb_pos - c0_pos)/STEP;
    gb_neg = (cb_neg - c0_neg)/STEP;

    det = ga_pos*gb_neg - gb_pos*ga_neg;
    exact_a = (gb_pos*c0_neg - c0_pos*gb_neg)/det;
    exact_b = (ga_neg*c0_pos - ga_pos*c0_neg)/det;

    // Codes past the range are clamped, as the trim search does.
    code_a = nearest(exact_a);
    code_b = nearest(exact_b);
    if (code_a >  RANGE) code_a =  RANGE;
    if (code_a < -RANGE) code_a = -RANGE;
    if (code_b >  RANGE) code_b =  RANGE;
    if (code_b < -RANGE) code_b = -RANGE;

    curvatures(code_a, code_b, c1_pos, c1_neg);

    $display("curvature_pos_before = %.12e", c0_pos);
    $display("curvature_neg_before = %.12e", c0_neg);
    $display("step_a_pos = %.12e", ga_pos);
    $display("step_a_neg = %.12e", ga_neg);
    $display("step_b_pos = %.12e", gb_pos);
    $display("step_b_neg = %.12e", gb_neg);
    $display("code_a_exact = %.6f", exact_a);
    $display("code_b_exact = %.6f", exact_b);
    $display("code_a = %0d", code_a);
    $display("code_b = %0d", code_b);
    $display("curvature_pos_after = %.12e", c1_pos);
    $display("curvature_neg_after = %.12e", c1_neg);
    $finish;
  end

endmodule
