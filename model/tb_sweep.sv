// Prints the model over a 41 x 41 DC map and one period of sine drive at ten levels
module tb_sweep #(
  parameter real K       = 1.0,
  parameter real vx_fs   = 0.625,
  parameter real vx_os   = 0.0,
  parameter real vy_os   = 0.0,
  parameter real vout_os = 0.0,
  parameter real a3x     = 0.0,
  parameter real a3y     = 0.0,
  parameter real q3      = 0.0
);

  localparam real PI     = 3.14159265358979323846;
  localparam int  POINTS = 256;
  localparam real VDC    = 0.4;

  real vx, vy, vout, vout_plain, vx_plain;

  phoquad #(
    .K(K), .vx_fs(vx_fs), .vx_os(vx_os), .vy_os(vy_os), .vout_os(vout_os),
    .a3x(a3x), .a3y(a3y), .q3(q3)
  ) dut (
    .vx(vx), .vy(vy), .ta(7'd0), .tb(7'd0), .vout(vout)
  );

  // Plain quad: the same model with its X input replaced so that the quad's
  // ratio is tanh((vx - vx_os)/vx_fs), the bare base drive 2*VT*(vx - vx_os)/vx_fs.
  assign vx_plain = vx_fs*$tanh((vx - vx_os)/vx_fs);

  phoquad #(
    .K(K), .vx_fs(vx_fs), .vx_os(0.0), .vy_os(vy_os), .vout_os(vout_os),
    .a3x(0.0), .a3y(a3y), .q3(q3)
  ) plain (
    .vx(vx_plain), .vy(vy), .ta(7'd0), .tb(7'd0), .vout(vout_plain)
  );

  initial begin
    // DC map
    for (int i = 0; i <= 40; i++) begin
      for (int j = 0; j <= 40; j++) begin
        vx = -0.5 + 0.025*i;
        vy = -0.5 + 0.025*j;
        #1;
        $display("map %.4f %.4f %.15e", vx, vy, vout);
      end
    end

    // X sine, Y held
    for (int level = 1; level <= 10; level++) begin
      for (int n = 0; n < POINTS; n++) begin
        vx = 0.05*level*$sin(2.0*PI*n/POINTS);
        vy = VDC;
        #1;
        $display("x %0d %0d %.15e %.15e %.15e", level, n, vx, vout, vout_plain);
      end
    end

    // Y sine, X held
    for (int level = 1; level <= 10; level++) begin
      for (int n = 0; n < POINTS; n++) begin
        vx = VDC;
        vy = 0.05*level*$sin(2.0*PI*n/POINTS);
        #1;
        $display("y %0d %0d %.15e %.15e %.15e", level, n, vy, vout, vout_plain);
      end
    end

    $finish;
  end

endmodule
