.include "../build/leaf/divider/divider_inv.spice"
.include "../build/leaf/divider/divider_tspc.spice"
.include "../build/leaf/divider/divider_flop.spice"
.include "../build/leaf/divider/divider_aoi.spice"
.include "../build/leaf/divider/divider_oai.spice"

.subckt divider vdd vss clk nsel0 nsel1 rstb div wscale=1

* input buffers
* one minimum inverter is the whole load on clk
Xclkin clk clkn vdd vss divider_inv
Xclkbuf clkn clkd vdd vss divider_inv
Xrstin rstb rstn vdd vss divider_inv
Xrstbuf rstn rstd vdd vss divider_inv

* divide by 2
* minimum fins still toggle at 12.5 GHz at ss
Xhalf clkd rstd half vdd vss divider_tspc

* johnson counter, 5/6/7 states
Xstage0 feed half rstd q0 vdd vss divider_flop
Xstage1 q0 half rstd q1 vdd vss divider_flop
Xstage2 q1 half rstd q2 vdd vss divider_flop
Xstage3 q2 half rstd q3 vdd vss divider_flop

* feedback select
* skip is q0 inverted except at N = 10. It also breaks the 010 lock-up loop of
* the six-state count, so every ratio returns to its sequence within 3 cycles.
Xskip nsel0 nsel1 q0 skip vdd vss divider_oai
Xfeed q2 q1 skip q3 nsel1 feed vdd vss divider_aoi

* retime to the input clock
* div is taken from a flop on clkd, so its delay does not include the counter
Xretime q0 clkd rstd sync vdd vss divider_flop
Xout1 sync syncn vdd vss divider_inv
Xout2 syncn div vdd vss divider_inv

* wire load
Cclkn clkn vss {0.15f*wscale}
Cclkd clkd vss {0.15f*wscale}
Crstn rstn vss {0.15f*wscale}
Crstd rstd vss {0.15f*wscale}
Chalf half vss {0.15f*wscale}
Cq0 q0 vss {0.15f*wscale}
Cq1 q1 vss {0.15f*wscale}
Cq2 q2 vss {0.15f*wscale}
Cq3 q3 vss {0.15f*wscale}
Cskip skip vss {0.15f*wscale}
Cfeed feed vss {0.15f*wscale}
Csync sync vss {0.15f*wscale}
Csyncn syncn vss {0.15f*wscale}

.ends
