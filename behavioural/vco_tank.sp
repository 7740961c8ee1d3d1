* -----------------------------------------------------------------------------
* vco_tank.sp    behavioural tank, leakage only
* -----------------------------------------------------------------------------

.subckt vco_tank gp gn dp dn sp sn ctg ctd cts

* The behavioural core sets the drain waveform itself, so the tank only keeps
* every pin on a DC path.
rgp  gp  ctd 1meg
rgn  gn  ctd 1meg
rdp  dp  ctd 1meg
rdn  dn  ctd 1meg
rsp  sp  ctd 1meg
rsn  sn  ctd 1meg
rctg ctg ctd 1meg
rcts cts ctd 1meg

.ends vco_tank
