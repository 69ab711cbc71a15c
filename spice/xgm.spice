* xgm: the X transconductor of phoquad.
* A differential-difference folded-cascode OTA (xota) forces Vx = xp - xn across
* Rx through the NMOS followers of xvi; each of its two PMOS pairs compares one
* input with one follower source (xp with a, xn with b), so it sees only the loop
* error. xcmfb holds (a+b)/2 at vcmx (0.9 V) through the OTA's cmc input.
* The followers' drains bp/bn carry Ix +- Vx/Rx, Ix = 3*ibx = 300 uA.
* Loops: X loop broken at og_p/og_n, X CM loop at cmc (benches/blocks/xgm_stab*.sp).
.subckt xgm vdd vss xp xn bp bn vcmx iota ixcm ibx
xota  vdd vss xp xn a b og_p og_n cmc iota  xota
xcmfb vdd vss a b vcmx cmc ixcm              xcmfb
xvi   vss og_p og_n a b bp bn ibx            xvi
.ends xgm
