// Real-number model of phoquad, the linearized four-quadrant multiplier.
// The X transconductor sets the current ratio x of the predistortion diodes
// from Vx, and the quad passes x on to the output with a small cubic error.
// The Y pair turns Vy into the quad's tail difference, so the output is their
// product scaled by K*vx_fs, which equals 2*RL*Iy for the transistors.
module phoquad #(
  parameter real K       = 1.0,    // 1/V
  parameter real vx_fs   = 0.625,  // Ix*Rx (V)
  parameter real vx_os   = 0.0,    // V
  parameter real vy_os   = 0.0,    // V
  parameter real vout_os = 0.0,    // V
  parameter real a3x     = 0.0,    // 1/V^2
  parameter real a3y     = 0.0,    // 1/V^2
  parameter real q3      = 0.0
) (
  input  real vx,
  input  real vy,
  output real vout
);

  real u, x, w, ye, q;

  // X path
  assign u = vx - vx_os;
  assign x = (u + a3x*u**3) / vx_fs;

  // Y path
  assign w  = vy - vy_os;
  assign ye = w + a3y*w**3;

  // quad
  assign q = x + q3*x**3;

  assign vout = K*vx_fs*q*ye + vout_os;

endmodule
