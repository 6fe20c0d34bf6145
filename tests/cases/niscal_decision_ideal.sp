* ==============================================================================
* niscal_decision_ideal.sp  Stand-in top for the decision bench
* ==============================================================================
* better is high while the code is 20 (bits 2 and 4 high) and low while it is
* 0, as the whole circuit answers at tt, without a detector or a clock. swap = 1
* exchanges the answers; stuck = 1 holds better high and stuck = -1 holds it
* low.
.subckt niscal rfin out iref code0 code1 code2 code3 code4 det_en track sample
+ cmp_clk better vdd vss lg=8n
Rin    rfin   vss  50
Rout   out    vdd  1k
Rref   iref   vss  10k
Bans   ans    vss  V = 0.5*(1 + tanh(((v(code2,vss) + v(code4,vss))/v(vdd,vss) - 1)*20))
Bout   better vss  V = v(vdd,vss)*(stuck > 0 ? 1 : (stuck < 0 ? 0 : (swap > 0.5 ? 1 - v(ans) : v(ans))))
.ends niscal
