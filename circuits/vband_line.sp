.subckt vband_line hot cold z0=80 len=100u eps=4.1 q=15
* The kit has no line or inductor model, so the line is an ideal ladder kept outside the drawn core.
* Symmetric pi sections put no extra capacitor on the shorted end. Series R alone sets Q at 60 GHz.
.param lsec = {z0*len*sqrt(eps)/2.99792458e8/8}
.param csec = {len*sqrt(eps)/(2.99792458e8*z0)/8}
.param rsec = {2*3.14159265358979*60e9*lsec/q}

* END CAPACITORS
c0 hot 0 {csec/2}
c8 cold 0 {csec/2}

* SECTIONS
l1 hot a1 {lsec}
r1 a1 n1 {rsec}
c1 n1 0 {csec}
l2 n1 a2 {lsec}
r2 a2 n2 {rsec}
c2 n2 0 {csec}
l3 n2 a3 {lsec}
r3 a3 n3 {rsec}
c3 n3 0 {csec}
l4 n3 a4 {lsec}
r4 a4 n4 {rsec}
c4 n4 0 {csec}
l5 n4 a5 {lsec}
r5 a5 n5 {rsec}
c5 n5 0 {csec}
l6 n5 a6 {lsec}
r6 a6 n6 {rsec}
c6 n6 0 {csec}
l7 n6 a7 {lsec}
r7 a7 n7 {rsec}
c7 n7 0 {csec}
l8 n7 a8 {lsec}
r8 a8 cold {rsec}
.ends vband_line
