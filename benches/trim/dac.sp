* trimdac with trimref: staircase through every code, LSB, DNL, zero and source/return match
* bit edges of 1 us: with 0.1 us edges the run stopped at tt (timestep too
* small in trimref's npn) once the gate filters were made faster
.param tstep=20u t0=50u tr=1u
* base nets where the multiplier puts them: the diode node of the hot,
* low-current diode (Vx = +-0.5 V at slow_hot) reads vdd - 0.66 V; held there
* at every corner, since cold diodes only sit lower
.param vdiode=0.66

vdd vdd 0 pwl(0 0 1u {vdd})
xref vdd 0 ipa ipb trimref
vmip ipa ipd 0
xdac vdd 0 ipd s m5 m4 m3 m2 m1 m0 tp tn dp dn trimdac

* the reference's other output: a second DAC's diode (two degenerated units)
xlr0 vdd lr0 0 rppd w=0.5u l=60u m=1 b=0
xlr1 vdd lr1 0 rppd w=0.5u l=60u m=1 b=0
xlp0 ipb ipb lr0 vdd sg13_hv_pmos w=16u l=2u ng=1 m=1
xlp1 ipb ipb lr1 vdd sg13_hv_pmos w=16u l=2u ng=1 m=1

* Rt (24 units in parallel, 22.4 ohm) to the diode nodes
vmtp tp tpr 0
vmtn tn tnr 0
xrtp tpr dp 0 rppd w=4u l=8u m=24 b=0
xrtn tnr dn 0 rppd w=4u l=8u m=24 b=0
vdp dp 0 pwl(0 0 1u {vdd-vdiode})
vdn dn 0 pwl(0 0 1u {vdd-vdiode})

* codes: step n (0 to 127) holds s = n/64 and m = n mod 64 for tstep, from t0;
* n = 0..63 are -0..-63, n = 64..127 are +0..+63
vs  s  0 pulse(0 {vdd} {t0+64*tstep} {tr} {tr} {64*tstep-tr} {128*tstep})
vm5 m5 0 pulse(0 {vdd} {t0+32*tstep} {tr} {tr} {32*tstep-tr} {64*tstep})
vm4 m4 0 pulse(0 {vdd} {t0+16*tstep} {tr} {tr} {16*tstep-tr} {32*tstep})
vm3 m3 0 pulse(0 {vdd} {t0+8*tstep} {tr} {tr} {8*tstep-tr} {16*tstep})
vm2 m2 0 pulse(0 {vdd} {t0+4*tstep} {tr} {tr} {4*tstep-tr} {8*tstep})
vm1 m1 0 pulse(0 {vdd} {t0+2*tstep} {tr} {tr} {2*tstep-tr} {4*tstep})
vm0 m0 0 pulse(0 {vdd} {t0+1*tstep} {tr} {tr} {1*tstep-tr} {2*tstep})

.control
set num_threads=1
save v(tp) v(tn) v(dp) v(dn) i(vmtp) i(vmtn) i(vdp) i(vdn) i(vmip)
tran 0.1u 2.61m 0 0.5u uic

* trim voltage between the two base nets (mV), current left in the diode nodes
let vtrim = ((v(tp) - v(dp)) - (v(tn) - v(dn)))*1000
let ileft_p = i(vdp)
let ileft_n = i(vdn)
let iinj = abs(i(vmtp)) + abs(i(vmtn))
let iref = i(vmip)

* sample each step near its end, from a copy on an even 0.1 us grid
linearize vtrim ileft_p ileft_n iinj iref
let vals = vector(128)
let ir = vector(128)
let lp = vector(128)
let ln = vector(128)
let inj = vector(128)
let n = 0
while n < 128
  let k = floor((50u + (n + 0.95)*20u)/0.1u + 0.5)
  let vals[n] = vtrim[k]
  let ir[n] = iref[k]
  let lp[n] = ileft_p[k]
  let ln[n] = ileft_n[k]
  let inj[n] = iinj[k]
  let n = n + 1
end

* LSB, full scale and the worst DNL (magnitude) over the codes -63 to +63 in order
let fs_pos_mv = vals[127]
let fs_neg_mv = vals[63]
let lsb_mv = (fs_pos_mv - fs_neg_mv)/126
let dnl_lsb = 0
let c = -63
while c < 63
  if c < 0
    let i0 = -c
  else
    let i0 = 64 + c
  end
  if c + 1 < 0
    let i1 = -(c + 1)
  else
    let i1 = 64 + c + 1
  end
  let d = (vals[i1] - vals[i0])/lsb_mv - 1
  if abs(d) > dnl_lsb
    let dnl_lsb = abs(d)
  end
  let c = c + 1
end

* code 0 (both signs): only leakage reaches the base nets
let izero_na = inj[0]/1n
if inj[64]/1n > izero_na
  let izero_na = inj[64]/1n
end

* source/return: the current left in dp at +63 (dn at -63) against I_t
let mismatch_pos_pct = 100*(lp[127] - lp[64])/inj[127]
let mismatch_neg_pct = 100*(ln[63] - ln[0])/inj[63]
let mismatch_pct = abs(mismatch_pos_pct)
if abs(mismatch_neg_pct) > mismatch_pct
  let mismatch_pct = abs(mismatch_neg_pct)
end
let it_fs_ua = inj[127]/1u

* full scale lost at the real load: the current at +-63 against 63 units of
* the PMOS diode's own current, I/2 a unit
let fs_loss_pos_pct = 100*(1 - inj[127]/(31.5*abs(ir[127])))
let fs_loss_neg_pct = 100*(1 - inj[63]/(31.5*abs(ir[63])))
let fs_loss_pct = fs_loss_pos_pct
if fs_loss_neg_pct > fs_loss_pct
  let fs_loss_pct = fs_loss_neg_pct
end

echo "lsb_mv = $&lsb_mv"
echo "fs_pos_mv = $&fs_pos_mv"
echo "fs_neg_mv = $&fs_neg_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "izero_na = $&izero_na"
echo "it_fs_ua = $&it_fs_ua"
echo "mismatch_pos_pct = $&mismatch_pos_pct"
echo "mismatch_neg_pct = $&mismatch_neg_pct"
echo "mismatch_pct = $&mismatch_pct"
echo "fs_loss_pos_pct = $&fs_loss_pos_pct"
echo "fs_loss_neg_pct = $&fs_loss_neg_pct"
echo "fs_loss_pct = $&fs_loss_pct"
.endc
.end
