* trimdac with trimref: every code as a DC point, LSB, DNL, zero and source/return match
* A DC sweep, not a staircase transient: the rows read settled levels only
* (trim_ref judges settling), and the 2.6 ms staircase stopped at the sign edge
* (timestep too small in trimref's npn) or, with trtol=1, took 281 s at tt
* against 120 s here, with the same figures (doc/failures.md, Trim)
* base nets where the multiplier puts them: the diode node of the hot,
* low-current diode (Vx = +-0.5 V at slow_hot) reads vdd - 0.66 V; held there
* at every corner, since cold diodes only sit lower
.param vdiode=0.66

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

vdd vdd 0 dc {vdd}
vdp dp 0 dc {vdd-vdiode}
vdn dn 0 dc {vdd-vdiode}
* codes: sweep point n (0 to 127) sets s = n/64 and m = n mod 64, so
* n = 0..63 are -0..-63 and n = 64..127 are +0..+63; each point is solved
* from the last
vcode code 0 dc 0
bs s 0 v = {vdd}*(floor((v(code)+0.5)/64) - 2*floor((v(code)+0.5)/128))
bm5 m5 0 v = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
bm4 m4 0 v = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
bm3 m3 0 v = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
bm2 m2 0 v = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
bm1 m1 0 v = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
bm0 m0 0 v = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
.control
set num_threads=1
save v(tp) v(tn) v(dp) v(dn) i(vmtp) i(vmtn) i(vdp) i(vdn) i(vmip)
dc vcode 0 127 1
let vals = ((v(tp) - v(dp)) - (v(tn) - v(dn)))*1000
let ir = i(vmip)
let lp = i(vdp)
let ln = i(vdn)
let inj = abs(i(vmtp)) + abs(i(vmtn))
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
