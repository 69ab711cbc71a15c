* bias_stab: phase margin and unity-gain frequency of the bias loop (block bench)
* The loop (biasamp -> pg -> pass device -> fb -> biasamp inn) is broken at
* pg, the net between biasamp's output (x) and bias's pass gate (y), with a
* Tian probe: a 0 V source vi (x to y) and a current source ii into x, two
* AC runs, T = -1/(1 - 1/(2(i1 v2 - v1 i2) + v1 + i2)) (the return ratio, 0
* deg at DC for negative feedback).  The probe leaves the DC point alone.
* Outputs land on NMOS diodes as in bias_dc, except ibx, which is held at
* 1.0 V by a source and then swept for its compliance at this corner.

vdd vdd 0 {vdd}
vref vref 0 1.2
xb vdd 0 ibx ly lo lxc loc vcmx pgy fb ibamp bias
* ibx held where xvi's NMOS diode sits (about 1 V)
vlx ibx 0 1.0
xa vdd 0 vref fb pgx ibamp biasamp
vi pgx pgy dc 0 ac 0
ii 0 pgx dc 0 ac 0
xl_y  ly  ly  0 0 sg13_hv_nmos w=20u l=2u ng=1 m=1
xl_o  lo  lo  0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xl_xc lxc lxc 0 0 sg13_hv_nmos w=5u  l=2u ng=1 m=1
xl_oc loc loc 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
cl_vcmx vcmx 0 1p

.control
* the DC point: fb_v = 1.2 V and pg_v near 2.3 V show the alive state (the
* start-up leaves no other), not a silent fallback
op
let fb_v = v(fb)
let pg_v = v(pgx)
echo "fb_v = $&fb_v"
echo "pg_v = $&pg_v"
alter vi acmag=1
alter ii acmag=0
ac dec 40 10 1g
alter vi acmag=0
alter ii acmag=1
ac dec 40 10 1g
let v1 = ac1.v(pgx)
let i1 = ac1.i(vi)
let v2 = ac2.v(pgx)
let i2 = ac2.i(vi)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac m_ugf when tdb=0 fall=1
meas ac m_ph find tph when tdb=0 fall=1
let pm_deg = 180 + m_ph
let ugf_mhz = m_ugf/1meg
let dc_gain_db = tdb[0]
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"
* operating point of the mirrors at this corner (the ixcm unit: its mirror
* device sits as every unit does, under the shared cascode gate)
setplot op1
let vgm_v = v(xb.vgm)
let vcas_v = v(xb.vcas)
let vsd_mirror_v = v(xb.xc_s) - v(xb.xc_d)
let vsd_rs_v = v(vdd) - v(xb.xc_s)
let vds_pass_v = v(xb.vgm) - v(fb)
echo "vgm_v = $&vgm_v"
echo "vcas_v = $&vcas_v"
echo "vsd_mirror_v = $&vsd_mirror_v"
echo "vds_pass_v = $&vds_pass_v"
echo "vsd_rs_v = $&vsd_rs_v"
* ibx compliance: highest output voltage at which ibx stays within 1% of
* its value at 1.0 V
dc vlx 0.2 3.6 0.02
let iox = i(vlx)
let i1v = iox[40]
let dev = iox/i1v - 1
meas dc m_vhi when dev=-0.01 fall=last
let ibx_compliance_v = m_vhi
let ibx_at_1v_ua = i1v/1u
echo "ibx_at_1v_ua = $&ibx_at_1v_ua"
echo "ibx_compliance_v = $&ibx_compliance_v"
.endc
.end
