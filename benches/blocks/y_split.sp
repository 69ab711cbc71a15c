y_split: Y path THD by stage at 100 kHz and 10 MHz (Vy 0.4 V amplitude, x = 0.64 DC)
* The core's three cells sit in the bench so that 0 V sources can carry the
* fold currents into the quad emitters.  The pair's collector current is
* rebuilt from the PSP devices on its collector node: what the eight source
* units deliver less what the common-gate device takes, each from its
* channel current and its charge currents (capacitance matrix, cxy = -dQx/dVy,
* and the drain junction).  The same rebuild of the NMOS mirror output is
* printed beside the 0 V source's reading as a check on the method.

.param ya=0.4 xa=0.64 ix=300u
vdd vdd 0 pwl(0 0 1u {vdd})
vc  vdd vddc 0
xpd vddc 0 bp bn predist
xyg vddc 0 yp yn epy eny iby ygm
vep ep epy 0
ven en eny 0
xq  vddc 0 ltg bp bn bpa bna bpb bnb ep en outp outn cm quad
xo  vddc 0 cm ltg iocm ocmfb
iby vdd iby pwl(0 0 1u 100u)
ioc vdd iocm pwl(0 0 1u 50u)

* X stand-in at x = 0.64 (Vx = +0.4 V)
bbp bp 0 i = ix*min(time/1u, 1)*(1 + xa)
bbn bn 0 i = ix*min(time/1u, 1)*(1 - xa)

* Y drive from 2 us, vdd - 1.2 V common mode, 50 ohm a side
vyp ypi 0 pwl(0 0 1u {vdd-1.2})
vyn yni 0 pwl(0 0 1u {vdd-1.2})
* drive frequency (Hz) as a source, so that alter can change it between runs
vfy fy 0 100e3
byp yp0 ypi v = 0.5*ya*u(time-2u)*sin(2*pi*v(fy)*(time-2u))
byn yni yn0 v = 0.5*ya*u(time-2u)*sin(2*pi*v(fy)*(time-2u))
ryp yp0 yp 50
ryn yn0 yn 50

.include benches/fixture.spice
xlp outp vdd 0 outload
xln outn vdd 0 outload

.control
set num_threads=1
save v(outp) v(outn) i(vep) i(ven) v(vddc) v(ep) v(en)
+ v(xyg.cp) v(xyg.cn) v(xyg.vpb) v(xyg.ssp) v(xyg.ssn) v(xyg.vcg)
+ v(xyg.fp) v(xyg.fn) v(xyg.hp0) v(xyg.hn0)
+ @n.xyg.xmsp0.nsg13_hv_pmos[ids] @n.xyg.xmsp0.nsg13_hv_pmos[cdd] @n.xyg.xmsp0.nsg13_hv_pmos[cdg] @n.xyg.xmsp0.nsg13_hv_pmos[cds] @n.xyg.xmsp0.nsg13_hv_pmos[cdb] @n.xyg.xmsp0.nsg13_hv_pmos[cjd]
+ @n.xyg.xmsn0.nsg13_hv_pmos[ids] @n.xyg.xmsn0.nsg13_hv_pmos[cdd] @n.xyg.xmsn0.nsg13_hv_pmos[cdg] @n.xyg.xmsn0.nsg13_hv_pmos[cds] @n.xyg.xmsn0.nsg13_hv_pmos[cdb] @n.xyg.xmsn0.nsg13_hv_pmos[cjd]
+ @n.xyg.xmcgp.nsg13_hv_pmos[ids] @n.xyg.xmcgp.nsg13_hv_pmos[cdd] @n.xyg.xmcgp.nsg13_hv_pmos[cdg] @n.xyg.xmcgp.nsg13_hv_pmos[cds] @n.xyg.xmcgp.nsg13_hv_pmos[cdb] @n.xyg.xmcgp.nsg13_hv_pmos[cjd]
+ @n.xyg.xmcgn.nsg13_hv_pmos[ids] @n.xyg.xmcgn.nsg13_hv_pmos[cdd] @n.xyg.xmcgn.nsg13_hv_pmos[cdg] @n.xyg.xmcgn.nsg13_hv_pmos[cds] @n.xyg.xmcgn.nsg13_hv_pmos[cdb] @n.xyg.xmcgn.nsg13_hv_pmos[cjd]
+ @n.xyg.xmcgp.nsg13_hv_pmos[cgg] @n.xyg.xmcgp.nsg13_hv_pmos[cgd] @n.xyg.xmcgp.nsg13_hv_pmos[cgs] @n.xyg.xmcgp.nsg13_hv_pmos[cgb]
+ @n.xyg.xmcgn.nsg13_hv_pmos[cgg] @n.xyg.xmcgn.nsg13_hv_pmos[cgd] @n.xyg.xmcgn.nsg13_hv_pmos[cgs] @n.xyg.xmcgn.nsg13_hv_pmos[cgb]
+ @n.xyg.xmn2p.nsg13_hv_nmos[ids] @n.xyg.xmn2p.nsg13_hv_nmos[cdd] @n.xyg.xmn2p.nsg13_hv_nmos[cdg] @n.xyg.xmn2p.nsg13_hv_nmos[cds] @n.xyg.xmn2p.nsg13_hv_nmos[cdb] @n.xyg.xmn2p.nsg13_hv_nmos[cjd]
+ @n.xyg.xmn2n.nsg13_hv_nmos[ids] @n.xyg.xmn2n.nsg13_hv_nmos[cdd] @n.xyg.xmn2n.nsg13_hv_nmos[cdg] @n.xyg.xmn2n.nsg13_hv_nmos[cds] @n.xyg.xmn2n.nsg13_hv_nmos[cdb] @n.xyg.xmn2n.nsg13_hv_nmos[cjd]

foreach run 1 2
  if $run = 1
    tran 10n 14u 4u 10n
  else
    alter vfy dc = 10e6
    tran 0.1n 3.1u 3u 0.1n
  end
  linearize

  let dcp = deriv(v(xyg.cp))
  let dcn = deriv(v(xyg.cn))
  let dfp = deriv(v(xyg.fp))
  let dfn = deriv(v(xyg.fn))
  let dvpb = deriv(v(xyg.vpb))
  let dvcg = deriv(v(xyg.vcg))
  let dvdd = deriv(v(vddc))

  * one source unit's drain current into cp (cn); the eight are alike here
  let sp = @n.xyg.xmsp0.nsg13_hv_pmos[ids] - @n.xyg.xmsp0.nsg13_hv_pmos[cdd]*dcp + @n.xyg.xmsp0.nsg13_hv_pmos[cdg]*dvpb
  let sp = sp + @n.xyg.xmsp0.nsg13_hv_pmos[cds]*deriv(v(xyg.ssp)) + @n.xyg.xmsp0.nsg13_hv_pmos[cdb]*dvdd
  let sp = sp - @n.xyg.xmsp0.nsg13_hv_pmos[cjd]*(dcp - dvdd)
  let sn = @n.xyg.xmsn0.nsg13_hv_pmos[ids] - @n.xyg.xmsn0.nsg13_hv_pmos[cdd]*dcn + @n.xyg.xmsn0.nsg13_hv_pmos[cdg]*dvpb
  let sn = sn + @n.xyg.xmsn0.nsg13_hv_pmos[cds]*deriv(v(xyg.ssn)) + @n.xyg.xmsn0.nsg13_hv_pmos[cdb]*dvdd
  let sn = sn - @n.xyg.xmsn0.nsg13_hv_pmos[cjd]*(dcn - dvdd)

  * common-gate drain currents into fp and fn
  let dp = @n.xyg.xmcgp.nsg13_hv_pmos[ids] - @n.xyg.xmcgp.nsg13_hv_pmos[cdd]*dfp + @n.xyg.xmcgp.nsg13_hv_pmos[cdg]*dvcg
  let dp = dp + (@n.xyg.xmcgp.nsg13_hv_pmos[cds] + @n.xyg.xmcgp.nsg13_hv_pmos[cdb])*dcp
  let dp = dp - @n.xyg.xmcgp.nsg13_hv_pmos[cjd]*(dfp - dcp)
  let dn = @n.xyg.xmcgn.nsg13_hv_pmos[ids] - @n.xyg.xmcgn.nsg13_hv_pmos[cdd]*dfn + @n.xyg.xmcgn.nsg13_hv_pmos[cdg]*dvcg
  let dn = dn + (@n.xyg.xmcgn.nsg13_hv_pmos[cds] + @n.xyg.xmcgn.nsg13_hv_pmos[cdb])*dcn
  let dn = dn - @n.xyg.xmcgn.nsg13_hv_pmos[cjd]*(dfn - dcn)

  * and their gate currents, which also leave the collector node
  let gp = @n.xyg.xmcgp.nsg13_hv_pmos[cgg]*dvcg - @n.xyg.xmcgp.nsg13_hv_pmos[cgd]*dfp
  let gp = gp - (@n.xyg.xmcgp.nsg13_hv_pmos[cgs] + @n.xyg.xmcgp.nsg13_hv_pmos[cgb])*dcp
  let gn = @n.xyg.xmcgn.nsg13_hv_pmos[cgg]*dvcg - @n.xyg.xmcgn.nsg13_hv_pmos[cgd]*dfn
  let gn = gn - (@n.xyg.xmcgn.nsg13_hv_pmos[cgs] + @n.xyg.xmcgn.nsg13_hv_pmos[cgb])*dcn

  * stages: pair collectors, common-gate outputs, NMOS mirror outputs, output
  let s1 = (8*sp - dp - gp) - (8*sn - dn - gn)
  let s2 = dp - dn
  let s3 = i(vep) - i(ven)
  let s4 = v(outp) - v(outn)

  * NMOS mirror outputs rebuilt as a check on s3
  let dep = deriv(v(ep))
  let den = deriv(v(en))
  let qp = @n.xyg.xmn2p.nsg13_hv_nmos[cdd]*den - @n.xyg.xmn2p.nsg13_hv_nmos[cdg]*dfp
  let qp = qp - @n.xyg.xmn2p.nsg13_hv_nmos[cds]*deriv(v(xyg.hp0)) + @n.xyg.xmn2p.nsg13_hv_nmos[cjd]*den
  let qn = @n.xyg.xmn2n.nsg13_hv_nmos[cdd]*dep - @n.xyg.xmn2n.nsg13_hv_nmos[cdg]*dfn
  let qn = qn - @n.xyg.xmn2n.nsg13_hv_nmos[cds]*deriv(v(xyg.hn0)) + @n.xyg.xmn2n.nsg13_hv_nmos[cjd]*dep
  let s5 = (@n.xyg.xmn2n.nsg13_hv_nmos[ids] + qn) - (@n.xyg.xmn2p.nsg13_hv_nmos[ids] + qp)

  * harmonics 1 to 9 over the one period held
  let np = length(s4) - 1
  let tt = time[0,np-1]
  let f0 = 1/(time[np] - time[0])
  foreach st 1 2 3 4 5
    let sg = s$st
    let sg = sg[0,np-1]
    let h = vector(10)
    let k = 1
    while k < 10
      let ck = mean(sg*cos(2*pi*k*f0*tt))
      let sk = mean(sg*sin(2*pi*k*f0*tt))
      let h[k] = 2*sqrt(ck*ck + sk*sk)
      let k = k + 1
    end
    let a1 = h[1]
    let a2 = 20*log10(h[2]/h[1])
    let a3 = 20*log10(h[3]/h[1])
    let at = 10*log10((h[2]^2+h[3]^2+h[4]^2+h[5]^2+h[6]^2+h[7]^2+h[8]^2+h[9]^2)/h[1]^2)
    if $st = 1
      set sn = pair
    end
    if $st = 2
      set sn = cg
    end
    if $st = 3
      set sn = nmos
    end
    if $st = 4
      set sn = out
    end
    if $st = 5
      set sn = nmos_rebuilt
    end
    if $run = 1
      echo "thd_{$sn}_100k = $&at"
      echo "hd2_{$sn}_100k = $&a2"
      echo "hd3_{$sn}_100k = $&a3"
      echo "fund_{$sn}_100k = $&a1"
    else
      echo "thd_{$sn}_10m = $&at"
      echo "hd2_{$sn}_10m = $&a2"
      echo "hd3_{$sn}_10m = $&a3"
      echo "fund_{$sn}_10m = $&a1"
    end
  end
end
.endc
.end
