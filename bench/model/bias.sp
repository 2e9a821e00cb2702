* sagtic model bench: bias outputs at each preset level, the sources that ring points take in place of the bias
.include ../../cells/bias.spice
.param wscale=1
.param select0=0 select1=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vsel0 vsel0 0 {vdd*select0}
Vsel1 vsel1 0 {vdd*select1}
* the bias mirror starts near its working level, as in the pump deck
.nodeset v(ibn)=0.3
xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias

* the outputs drive only gates and the filter's open switches in the ring path, so no load draws current here
Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cibpump ibpump 0 0.15f
Cvpre vpre 0 0.15f

.control
set num_threads=1
op
let level = v(ibp)
echo "ibp_v = $&level"
let level = v(ibn)
echo "ibn_v = $&level"
let level = v(ibpump)
echo "ibpump_v = $&level"
let level = v(vpre)
echo "vpre_v_mid = $&level"

alterparam select1=1
reset
op
let level = v(vpre)
echo "vpre_v_low = $&level"

alterparam select1=0
alterparam select0=1
reset
op
let level = v(vpre)
echo "vpre_v_high = $&level"
rusage time
quit
.endc
