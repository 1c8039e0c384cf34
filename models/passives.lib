* Lumped coil and balun models, Q = 15 at 140 GHz
* These stand for drawn spirals outside the core. The series resistance gives
* Q = 15 at 140 GHz and is held constant over frequency, so Q rises below the band.

* coil
.subckt coil a b l=100p q=15 f0=140g
L1 a mid {l}
R1 mid b {2*3.14159265*f0*l/q}
.ends coil

* balun: primary p1-p2, centre-tapped secondary s1-ct-s2
* The two secondary halves couple to each other with kss, and each couples to the
* primary with kh, chosen so that the primary-to-whole-secondary coupling is k.
* Q is that of each whole winding, so each half carries half the secondary's loss.
.subckt balun p1 p2 s1 s2 ct lp=150p ls=150p k=0.7 kss=0.5 q=15 f0=140g
Lp p1 np {lp}
Rp np p2 {2*3.14159265*f0*lp/q}
La s1 na {ls/(2*(1+kss))}
Ra na ct {2*3.14159265*f0*ls/(2*q)}
Lb ct nb {ls/(2*(1+kss))}
Rb nb s2 {2*3.14159265*f0*ls/(2*q)}
Kpa Lp La {k*sqrt((1+kss)/2)}
Kpb Lp Lb {k*sqrt((1+kss)/2)}
Kab La Lb {kss}
.ends balun
