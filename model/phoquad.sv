// Real-number model of phoquad, the linearized four-quadrant multiplier.
// The X transconductor sets the current ratio x of the predistortion diodes
// from Vx, and the quad passes x on to the output with a small cubic error.
// The Y pair turns Vy into the quad's tail difference, so the output is their
// product scaled by K*vx_fs, which equals 2*RL*Iy for the transistors.
// Each quad pair's own offset and the diodes' bend the output by (1 - x^2),
// and each pair's trim code takes its steps off that pair's offset.
module phoquad #(
  parameter real K        = 1.0,    // 1/V
  parameter real vx_fs    = 0.625,  // Ix*Rx (V)
  parameter real vx_os    = 0.0,    // V
  parameter real vy_os    = 0.0,    // V
  parameter real vout_os  = 0.0,    // V
  parameter real a3x      = 0.0,    // 1/V^2
  parameter real a3y      = 0.0,    // 1/V^2
  parameter real q3       = 0.0,
  parameter real eps_a    = 0.0,    // pair on ep (2VT)
  parameter real eps_b    = 0.0,    // pair on en (2VT)
  parameter real eps_d    = 0.0,    // diodes (2VT)
  // 0.1436 mV a code at the bases (trim_dac bench, tt, 27 C) over 2VT at
  // 27 C. The step is PTAT, so its worth in 2VT holds at every temperature.
  parameter real trim_lsb = 0.1436e-3/(2*0.025865)  // 2VT a code
) (
  input  real        vx,
  input  real        vy,
  input  logic [6:0] ta,  // pair A's code, bit 6 the sign (high for positive)
  input  logic [6:0] tb,  // pair B's code
  output real        vout
);

  real u, x, w, ye, q, ea, eb, bend;

  function automatic real code(input logic [6:0] t);
    code = t[6] ? $itor(t[5:0]) : -$itor(t[5:0]);
  endfunction

  // X path
  assign u = vx - vx_os;
  assign x = (u + a3x*u**3) / vx_fs;

  // Y path
  assign w  = vy - vy_os;
  assign ye = w + a3y*w**3;

  // quad
  assign q = x + q3*x**3;

  // pair offsets less trim
  // A positive code raises the pair's p base over its diode node, which
  // lowers the offset as the output sees it, so a positive eps_a wants a
  // positive code A and a positive eps_b a positive code B.
  assign ea = eps_a - trim_lsb*code(ta);
  assign eb = eps_b - trim_lsb*code(tb);

  // offset bend
  // ye stands in for y, the tails' modulation, because Iy*Ry_eff is 1 V.
  assign bend = (1 - q**2)/2 * ((ea - eb) + ye*(ea + eb + 2*eps_d));

  assign vout = K*vx_fs*q*ye + K*vx_fs*bend + vout_os;

endmodule
