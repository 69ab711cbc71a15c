* core: the multiplier core of phoquad, drawn later as one leaf.
*   predist  diode pair at vdd; the X followers pull Ix(1 +- x) from bp/bn
*   ygm      Y pair and fold mirrors; sink Iy(1 +- y) from the quad emitters ep/en
*   quad     Gilbert quad, RL loads from lt, lt source (gate ltg), CM sense cm
* V(outp,outn) = 2 RL Iy x y = K Vx Vy, K = 2 RL / (Ix Rx Ry_eff) = 1/V.
* ltg and cm are ports so that ocmfb joins at the top and the CM loop
* breaks at ltg; iby is the Y bias current (100 uA, sourced into the cell).
* bpa bna (pair A, on ep) and bpb bnb (pair B, on en) are the quad's own
* base nets, each fed from bp or bn through its trim resistor; the trim
* DACs push their current into them and take it back at bp and bn.
.subckt core vdd vss bp bn yp yn outp outn ltg cm iby bpa bna bpb bnb
xpd  vdd vss bp bn predist
xyg  vdd vss yp yn ep en iby ygm
xq   vdd vss ltg bp bn bpa bna bpb bnb ep en outp outn cm quad
.ends core
