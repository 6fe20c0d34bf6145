* ==============================================================================
* niscal_decision_ideal.sp  Stand-in top for the decision bench
* ==============================================================================
* better is high while the code is 20 (bits 2 and 4 high) and low while it is
* 0, as the whole circuit answers at tt with its inputs straight, and the
* other way round while swap is high, without a detector or a clock.
* exchange = 1 exchanges the answers, crossing = 0 ignores swap, stuck = 1
* holds better high and stuck = -1 holds it low.
.subckt niscal rfin out iref code0 code1 code2 code3 code4 det_en track sample
+ cmp_clk swap atten az better vdd vss lg=8n
Rin    rfin   vss  50
Rout   out    vdd  1k
Rref   iref   vss  10k
Bans   ans    vss  V = 0.5*(1 + tanh(((v(code2,vss) + v(code4,vss))/v(vdd,vss) - 1)*20))
Bcrs   crossed vss V = crossing*0.5*(1 + tanh((v(swap,vss)/v(vdd,vss) - 0.5)*40))
Bread  read   vss  V = v(ans) + v(crossed) - 2*v(ans)*v(crossed)
Bout   better vss  V = v(vdd,vss)*(stuck > 0 ? 1 : (stuck < 0 ? 0 : (exchange > 0.5 ? 1 - v(read) : v(read))))
.ends niscal
