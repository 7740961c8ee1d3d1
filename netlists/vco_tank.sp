* -----------------------------------------------------------------------------
* vco_tank.sp    Coil pi models, gate, drain and source windings
* -----------------------------------------------------------------------------

* The PDK has no inductor model, so the transformer stands here as plain L, R,
* C and K elements. Each winding is two centre-tapped halves with a series R
* (top metal, aluminium temperature coefficient) and a shunt C to substrate at
* each end. Shunt C returns to global ground because the cell has no vss pin.
* Q is 11 on every winding at 7 GHz. Differential inductances are 800 pH (gate),
* 230 pH (drain) and 86 pH (source).

.subckt vco_tank gp gn dp dn sp sn ctg ctd cts

* -----------------------------------------------------------------------------
* Gate winding
* -----------------------------------------------------------------------------
LGA  gn   gma  258.1p
RGA  gma  ctg  1.599 tc1=3.9e-3
LGB  ctg  gmb  258.1p
RGB  gmb  gp   1.599 tc1=3.9e-3
CGA  gn   0    20f
CGB  gp   0    20f
CGC  ctg  0    20f

* -----------------------------------------------------------------------------
* Drain winding
* -----------------------------------------------------------------------------
LDA  dp   dma  74.19p
RDA  dma  ctd  0.460 tc1=3.9e-3
LDB  ctd  dmb  74.19p
RDB  dmb  dn   0.460 tc1=3.9e-3
CDA  dp   0    30f
CDB  dn   0    30f
CDC  ctd  0    30f

* -----------------------------------------------------------------------------
* Source winding
* -----------------------------------------------------------------------------
LSA  sn   sma  27.87p
RSA  sma  cts  0.173 tc1=3.9e-3
LSB  cts  smb  27.87p
RSB  smb  sp   0.173 tc1=3.9e-3
CSA  sn   0    20f
CSB  sp   0    20f
CSC  cts  0    20f

* -----------------------------------------------------------------------------
* Coupling
* -----------------------------------------------------------------------------
* Halves are wound so that a differential current flows the same way in all
* three windings. Same-side and cross-side factors differ, which gives strong
* differential coupling and weak common-mode coupling between windings.
KGAB   LGA  LGB  0.55
KDAB   LDA  LDB  0.55
KSAB   LSA  LSB  0.55

KGADA  LGA  LDA  0.70
KGBDB  LGB  LDB  0.70
KGADB  LGA  LDB  0.47
KGBDA  LGB  LDA  0.47

KGASA  LGA  LSA  0.45
KGBSB  LGB  LSB  0.45
KGASB  LGA  LSB  0.43
KGBSA  LGB  LSA  0.43

KDASA  LDA  LSA  0.38
KDBSB  LDB  LSB  0.38
KDASB  LDA  LSB  0.32
KDBSA  LDB  LSA  0.32

.ends vco_tank
