* trimref: PTAT current, its tracking of VT, supply rejection and start-up
.param ton=1u tslow=1m tstep=400u vdiode=0.66

* three copies: a 1 us supply ramp, a 1 ms ramp, and a 3.0 V to 3.6 V step
vddf vddf 0 pwl(0 0 {ton} {vdd})
vdds vdds 0 pwl(0 0 {tslow} {vdd})
vddv vddv 0 pwl(0 0 {ton} 3.0 {tstep} 3.0 {tstep+10u} 3.6)
xf vddf 0 fpa fpb trimref
xs vdds 0 spa spb trimref
xv vddv 0 vpa vpb trimref

* the fast copy drives two DACs, at code +32 and +63, into Rt and base nets
* held where the multiplier puts them; the others a DAC's diode each
vmfa la fpa 0
vmfb lb fpb 0
xdm vddf 0 la vddf vddf 0 0 0 0 0 tpm tnm dpm dnm trimdac
xdf vddf 0 lb vddf vddf vddf vddf vddf vddf vddf tpf tnf dpf dnf trimdac
vmtm tpm tpmr 0
vmtf tpf tpfr 0
xrtm tpmr dpm 0 rppd w=4u l=8u m=24 b=0
xrtf tpfr dpf 0 rppd w=4u l=8u m=24 b=0
xrnm tnm dnm 0 rppd w=4u l=8u m=24 b=0
xrnf tnf dnf 0 rppd w=4u l=8u m=24 b=0
vdpm dpm 0 pwl(0 0 {ton} {vdd-vdiode})
vdnm dnm 0 pwl(0 0 {ton} {vdd-vdiode})
vdpf dpf 0 pwl(0 0 {ton} {vdd-vdiode})
vdnf dnf 0 pwl(0 0 {ton} {vdd-vdiode})

* a DAC's diode: two degenerated units
.subckt pload d sup
xr0 sup r0 0 rppd w=0.5u l=60u m=1 b=0
xr1 sup r1 0 rppd w=0.5u l=60u m=1 b=0
xm0 d d r0 sup sg13_hv_pmos w=16u l=2u ng=1 m=1
xm1 d d r1 sup sg13_hv_pmos w=16u l=2u ng=1 m=1
.ends

vms ls spa 0
xls ls vdds pload
xlsb spb vdds pload
vmv lv vpa 0
xlv lv vddv pload
xlvb vpb vddv pload

* R1 at this corner: a bench copy of its 8 units
vr r1t 0 1
xr1a r1t q7 0 rppd w=4u l=8u m=1 b=0
xr1b q7 q6 0 rppd w=4u l=8u m=1 b=0
xr1c q6 q5 0 rppd w=4u l=8u m=1 b=0
xr1d q5 q4 0 rppd w=4u l=8u m=1 b=0
xr1e q4 q3 0 rppd w=4u l=8u m=1 b=0
xr1f q3 q2 0 rppd w=4u l=8u m=1 b=0
xr1g q2 q1 0 rppd w=4u l=8u m=1 b=0
xr1h q1 0 0 rppd w=4u l=8u m=1 b=0
btk tk 0 v=temper+273.15

* start-up injector: a bench copy of MSU driven from the cell's sn and pc,
* because the cell's own device current can't be probed by name
esn snr 0 xf.sn 0 1
epc pcr 0 xf.pc 0 1
vmsu pcr pcm 0
xsur 0 snr pcm vddf sg13_hv_pmos w=1u l=10u ng=1 m=1

.control
set num_threads=1
* Two runs of the same deck: the whole 1.3 ms (slow ramp, supply step, final
* values) at a 2 us max step, then its first 30 us again at 0.1 us for the
* fast ramp's settling, which reads the long run's final values.  One 1.3 ms
* run at 0.1 us gave the same figures at four times the CPU (runs/bench_steps.md)
option trtol=1
tran 20n 1.3m 0 2u uic
let n = length(time) - 1
let r1 = -1/i(vr)[n]
let vt = 1.380649e-23*v(tk)[n]/1.602176634e-19

* I and I R1 / VT at the corner's temperature
let i_f = i(vmfa)
let iff = i_f[n]
let g = iff*r1/(vt*ln(8))
let trim_gain_pct = 100*(g - 1)
let i_corner_ua = iff/1u
let ipb = i(vmfb)
let pair_match_pct = 100*(iff/ipb[n] - 1)

* supply step: I just before it and at the end
let idx = vector(length(time))
let k = vecmax((time lt 390u)*idx)
let iv = i(vmv)
let supply_pct = 100*(iv[n]/iv[k] - 1)

* settling to 1 % after the slow ramp's end (0 if it settles during the ramp)
let i_s = i(vms)
let ifs = i_s[n]
let es = abs(i_s/ifs - 1)
let settle_slow_us = (vecmax((es gt 0.01)*time) - 1m)/1u
if settle_slow_us < 0
  let settle_slow_us = 0
end
let vs = v(vdds)
let vdd_settled_v = vs[vecmax((es gt 0.01)*idx)]
let isu = i(vmsu)
let startup_frac_pct = 100*abs(isu[n])/iff
let itm_end = i(vmtm)[n]
let itf_end = i(vmtf)[n]

* settling to 1 %, from the end of the fast ramp: the trim current into the
* base nets at both codes, and the reference's own output
tran 20n 30u 0 0.1u uic
let itm = i(vmtm)
let itf = i(vmtf)
let em = abs(itm/tran1.itm_end - 1)
let ef = abs(itf/tran1.itf_end - 1)
let er = abs(i(vmfa)/tran1.iff - 1)
let settle_mid_us = (vecmax((em gt 0.01)*time) - 1u)/1u
let settle_full_us = (vecmax((ef gt 0.01)*time) - 1u)/1u
let settle_ref_us = (vecmax((er gt 0.01)*time) - 1u)/1u
let settle_fast_us = settle_mid_us
if settle_full_us > settle_fast_us
  let settle_fast_us = settle_full_us
end
if settle_fast_us < 0
  let settle_fast_us = 0
end
setplot tran1

echo "i_corner_ua = $&i_corner_ua"
echo "trim_gain_pct = $&trim_gain_pct"
echo "pair_match_pct = $&pair_match_pct"
echo "supply_pct = $&supply_pct"
echo "settle_fast_us = $&tran2.settle_fast_us"
echo "settle_mid_us = $&tran2.settle_mid_us"
echo "settle_full_us = $&tran2.settle_full_us"
echo "settle_ref_us = $&tran2.settle_ref_us"
echo "settle_slow_us = $&settle_slow_us"
echo "vdd_settled_v = $&vdd_settled_v"
echo "startup_frac_pct = $&startup_frac_pct"

* the same at 27 C: I there, and the drift of I R1 / VT from it
option temp=27
tran 20n 50u 0 0.1u uic
let n = length(time) - 1
let r1 = -1/i(vr)[n]
let vt = 1.380649e-23*v(tk)[n]/1.602176634e-19
let i27 = i(vmfa)[n]
let i_ua = i27/1u
let g27 = i27*r1/(vt*ln(8))
let trim_drift_pct = 100*(tran1.g/g27 - 1)
echo "i_ua = $&i_ua"
echo "trim_drift_pct = $&trim_drift_pct"
.endc
.end
