* bias_dc: bias + biasamp, operating point and start-up (block bench)
* Two copies of the bias block, each from all nodes at 0 V with vdd ramped
* in 1 us: copy A has vref arrive with the supply, copy B 10 us late.
* Each current output lands on an NMOS diode (the receiving cells' inputs),
* measured through a 0 V source.  Prints Iref, the output currents, vcmx,
* pg, the block's own supply current (outputs delivered to other cells
* excluded) and the settle time of Iref and ibx to 1% after the later of
* vdd and vref.

.param tlate=10u

* ---- copy A: vref with the supply ----
va_dd vdda 0 pwl(0 0 1u {vdd})
va_ref vrefa 0 pwl(0 0 1u 1.2)
xba vdda 0 a_ibx a_iby a_iota a_ixcm a_iocm vcmxa pga fba ibampa bias
xaa vdda 0 vrefa fba pga ibampa biasamp
* output loads: NMOS diodes, each through a 0 V meter
va_ibx  a_ibx  a_lx  0
va_iby  a_iby  a_ly  0
va_iota a_iota a_lo  0
va_ixcm a_ixcm a_lxc 0
va_iocm a_iocm a_loc 0
xla_x  a_lx  a_lx  0 0 sg13_hv_nmos w=20u l=2u ng=1 m=1
xla_y  a_ly  a_ly  0 0 sg13_hv_nmos w=20u l=2u ng=1 m=1
xla_o  a_lo  a_lo  0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xla_xc a_lxc a_lxc 0 0 sg13_hv_nmos w=5u  l=2u ng=1 m=1
xla_oc a_loc a_loc 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
* vcmx drives gates only: a 1 pF stand-in for the xcmfb input
ca_vcmx vcmxa 0 1p

* ---- copy B: vref 10 us late ----
vb_dd vddb 0 pwl(0 0 1u {vdd})
vb_ref vrefb 0 pwl(0 0 {tlate} 0 {tlate+1u} 1.2)
xbb vddb 0 b_ibx b_iby b_iota b_ixcm b_iocm vcmxb pgb fbb ibampb bias
xab vddb 0 vrefb fbb pgb ibampb biasamp
vb_ibx  b_ibx  b_lx  0
vb_iby  b_iby  b_ly  0
vb_iota b_iota b_lo  0
vb_ixcm b_ixcm b_lxc 0
vb_iocm b_iocm b_loc 0
xlb_x  b_lx  b_lx  0 0 sg13_hv_nmos w=20u l=2u ng=1 m=1
xlb_y  b_ly  b_ly  0 0 sg13_hv_nmos w=20u l=2u ng=1 m=1
xlb_o  b_lo  b_lo  0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
xlb_xc b_lxc b_lxc 0 0 sg13_hv_nmos w=5u  l=2u ng=1 m=1
xlb_oc b_loc b_loc 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
cb_vcmx vcmxb 0 1p

* ---- Rref's value at this corner: a bench copy of its four rppd units ----
vr rt 0 1
xr0 rt r1 0 rppd w=2u l=22.8u m=1 b=0
xr1 r1 r2 0 rppd w=2u l=22.8u m=1 b=0
xr2 r2 r3 0 rppd w=2u l=22.8u m=1 b=0
xr3 r3 0  0 rppd w=2u l=22.8u m=1 b=0

.control
save v(fba) v(fbb) v(pga) v(vcmxa) i(va_dd) i(vb_dd) i(va_ibx) i(va_iby) i(va_iota) i(va_ixcm) i(va_iocm) i(vb_ibx) i(vr) v(ibampa) v(xba.su) v(xbb.su) v(ibampb)
tran 5n 40u
let rref = -1/i(vr)
* Iref from v(fb) over Rref (Rref taken at this corner from its bench copy)
let ia = v(fba)/rref
let ib = v(fbb)/rref
let n = length(ia) - 1
let iaf = ia[n]
let ibf = ib[n]
let ixa = i(va_ibx)
let ixf = ixa[n]
* settle: last time each current leaves its 1% band, from the later of vdd/vref
let ea = abs(ia/iaf - 1)
let eb = abs(ib/ibf - 1)
let ex = abs(ixa/ixf - 1)
meas tran t_a when ea=0.01 cross=last
meas tran t_b when eb=0.01 cross=last
meas tran t_x when ex=0.01 cross=last
let settle_early_us = (t_a - 1u)/1u
* copy B's vref arrives at tlate (10 us), in full at tlate + 1 us
let settle_late_us = (t_b - 11u)/1u
let settle_ibx_us = (t_x - 1u)/1u
let settle_us = settle_early_us
if settle_late_us > settle_us
  let settle_us = settle_late_us
end
* final values (copy A)
meas tran m_iref_ua avg ia from=35u to=40u
meas tran m_ibx_ua avg i(va_ibx) from=35u to=40u
meas tran m_iby_ua avg i(va_iby) from=35u to=40u
meas tran m_iota_ua avg i(va_iota) from=35u to=40u
meas tran m_ixcm_ua avg i(va_ixcm) from=35u to=40u
meas tran m_iocm_ua avg i(va_iocm) from=35u to=40u
meas tran m_vcmx_v avg v(vcmxa) from=35u to=40u
meas tran m_pg_v avg v(pga) from=35u to=40u
meas tran m_fb_v avg v(fba) from=35u to=40u
meas tran m_su_v avg v(xba.su) from=35u to=40u
meas tran m_idd_ua avg i(va_dd) from=35u to=40u
meas tran m_irefb_ua avg ib from=35u to=40u
* copy B before its vref arrives: the start-up holds the mirrors just alive
meas tran m_iwait find ib at=9u
meas tran m_ibwait find v(ibampb) at=9u
meas tran m_suwait find v(xbb.su) at=9u
let iref_wait_ua = m_iwait/1u
let iref_ua = m_iref_ua/1u
let irefb_ua = m_irefb_ua/1u
let ibx_ua = m_ibx_ua/1u
let iby_ua = m_iby_ua/1u
let iota_ua = m_iota_ua/1u
let ixcm_ua = m_ixcm_ua/1u
let iocm_ua = m_iocm_ua/1u
* block current: all drawn from vdd, less the currents handed to other cells
let iblock_ma = (-m_idd_ua - ibx_ua*1u - iby_ua*1u - iota_ua*1u - ixcm_ua*1u - iocm_ua*1u)/1m
let ratio_ibx = ibx_ua/iref_ua
let ratio_iby = iby_ua/iref_ua
let ratio_xy = ibx_ua/iby_ua
let vcmx_ratio = m_vcmx_v/m_fb_v
let rref_kohm = rref[0]/1k
echo "iref_ua = $&iref_ua"
echo "irefb_ua = $&irefb_ua"
echo "ibx_ua = $&ibx_ua"
echo "iby_ua = $&iby_ua"
echo "iota_ua = $&iota_ua"
echo "ixcm_ua = $&ixcm_ua"
echo "iocm_ua = $&iocm_ua"
echo "ratio_ibx = $&ratio_ibx"
echo "ratio_iby = $&ratio_iby"
echo "ratio_xy = $&ratio_xy"
echo "vcmx_v = $&m_vcmx_v"
echo "vcmx_ratio = $&vcmx_ratio"
echo "pg_v = $&m_pg_v"
echo "su_v = $&m_su_v"
echo "iref_wait_ua = $&iref_wait_ua"
echo "su_wait_v = $&m_suwait"
echo "rref_kohm = $&rref_kohm"
echo "iblock_ma = $&iblock_ma"
echo "settle_early_us = $&settle_early_us"
echo "settle_late_us = $&settle_late_us"
echo "settle_ibx_us = $&settle_ibx_us"
echo "settle_us = $&settle_us"
.endc
.end
