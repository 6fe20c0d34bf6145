* ==============================================================================
* niscal_core.sp  Drawn core: LNA, varactor and peak detector
* ==============================================================================

.subckt niscal_core in gate src out vbias vtune en track sample hold prev det_bias vdd vss
Xlna  in    gate  src   out    vbias vdd  vss  lna
Xvar  gate  vtune vdd   vss    varactor
Xdet  out   en    track sample hold  prev det_bias vdd vss peakdet
.ends niscal_core
