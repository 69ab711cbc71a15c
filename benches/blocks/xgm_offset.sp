xgm_offset: the X transconductor's own offset, from its follower drain currents
* Vx = 0 at 0.9 V common mode, ideal bias currents and vcmx, bp/bn held at
* vdd - 0.75 V (the predistortion diodes' voltage).  A current error
* between the two drains reads in the multiplier as x shifted, so it is
* referred to Vx through Rx/2 (1.04 kohm).  Prints offset_mv.
.include spice/xgm.spice

vdd  vdd 0 {vdd}
vcm  vcmx 0 0.9
vxp  xp 0 0.9
vxn  xn 0 0.9
iota vdd iota 50u
ixcm vdd ixcm 25u
ibx  vdd ibx 100u
vbp  vdd bp 0.75
vbn  vdd bn 0.75
xdut vdd 0 xp xn bp bn vcmx iota ixcm ibx xgm

.control
op
let offset = (i(vbp) - i(vbn))*1.04e6
echo "offset_mv = $&offset"
.endc
.end
