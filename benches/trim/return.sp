* trim_return: current left in the diode node at codes +63 and -63 (trimref and one trimdac)
* The short form of the DAC bench's source/return figure, for mismatch
* samples: code 0, then +63, then -63, 10 us each, read at each hold's end.
* KLU: the same figures as the default solver, in less CPU time
.option klu
.param t0=10u tstep=10u tr=1u
* diode nodes where the hot, low-current diode puts them (the DAC bench's load)
.param vdiode=0.66

vdd vdd 0 pwl(0 0 1u {vdd})
xref vdd 0 ipa ipb trimref
xdac vdd 0 ipa s m5 m4 m3 m2 m1 m0 tp tn dp dn trimdac

* the reference's other output: the second DAC, at code 0
xdacb vdd 0 ipb 0 0 0 0 0 0 0 tpb tnb dpb dnb trimdac
vdpb dpb 0 pwl(0 0 1u {vdd-vdiode})
vdnb dnb 0 pwl(0 0 1u {vdd-vdiode})
xrtpb tpb dpb 0 rppd w=4u l=8u m=24 b=0
xrtnb tnb dnb 0 rppd w=4u l=8u m=24 b=0

* Rt (24 units in parallel, 22.4 ohm) to the diode nodes
vmtp tp tpr 0
vmtn tn tnr 0
xrtp tpr dp 0 rppd w=4u l=8u m=24 b=0
xrtn tnr dn 0 rppd w=4u l=8u m=24 b=0
vdp dp 0 pwl(0 0 1u {vdd-vdiode})
vdn dn 0 pwl(0 0 1u {vdd-vdiode})

* code 0 until t0, +63 for tstep, then -63 for tstep
vs  s  0 pwl(0 0 {t0} 0 {t0+tr} {vdd} {t0+tstep} {vdd} {t0+tstep+tr} 0)
vm5 m5 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
vm4 m4 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
vm3 m3 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
vm2 m2 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
vm1 m1 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})
vm0 m0 0 pwl(0 0 {t0} 0 {t0+tr} {vdd})

.control
set num_threads=1
save i(vmtp) i(vmtn) i(vdp) i(vdn)
* trtol=1: with the default, the decoder's nanosecond edges let the step grow
* past them and the run stopped (timestep too small) on some samples
option trtol=1
tran 0.1u 30u 0 0.1u uic

* each hold read 0.1 us before its end (t0 = tstep = 10 us again here, since
* .control cannot read a .param)
meas tran dp0 find i(vdp) at=9.9u
meas tran dn0 find i(vdn) at=9.9u
meas tran dpp find i(vdp) at=19.9u
meas tran ipp find i(vmtp) at=19.9u
meas tran dnm find i(vdn) at=29.9u
meas tran inm find i(vmtn) at=29.9u

* the current left in dp at +63 (dn at -63) against the trim current
let mismatch_pos_pct = 100*(dpp - dp0)/abs(ipp)
let mismatch_neg_pct = 100*(dnm - dn0)/abs(inm)
let mismatch_pct = abs(mismatch_pos_pct)
if abs(mismatch_neg_pct) > mismatch_pct
  let mismatch_pct = abs(mismatch_neg_pct)
end
let it_fs_ua = abs(ipp)/1u
echo "it_fs_ua = $&it_fs_ua"
echo "mismatch_pos_pct = $&mismatch_pos_pct"
echo "mismatch_neg_pct = $&mismatch_neg_pct"
echo "mismatch_pct = $&mismatch_pct"
.endc
.end
