// Prints the model over the 5 x 5 DC grid as lines "vx vy vout"
module tb_grid #(
  parameter real K       = 1.0,
  parameter real vx_fs   = 0.625,
  parameter real vx_os   = 0.0,
  parameter real vy_os   = 0.0,
  parameter real vout_os = 0.0,
  parameter real a3x     = 0.0,
  parameter real a3y     = 0.0,
  parameter real q3      = 0.0
);

  real vx, vy, vout;

  phoquad #(
    .K(K), .vx_fs(vx_fs), .vx_os(vx_os), .vy_os(vy_os), .vout_os(vout_os),
    .a3x(a3x), .a3y(a3y), .q3(q3)
  ) dut (
    .vx(vx), .vy(vy), .ta(7'd0), .tb(7'd0), .vout(vout)
  );

  initial begin
    for (int i = 0; i < 5; i++) begin
      for (int j = 0; j < 5; j++) begin
        vx = -0.5 + 0.25*i;
        vy = -0.5 + 0.25*j;
        #1;
        $display("%.2f %.2f %.9e", vx, vy, vout);
      end
    end
    $finish;
  end

endmodule
