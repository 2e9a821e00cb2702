* sagtic operating point of the bias alone at one select code
.include ../../cells/bias.spice
.param select0=0 select1=0

Vdd vdd 0 {vdd}
Ven ensource 0 {vdd}
Ren ensource en 1k
Vsel0 vsel0 0 {vdd*select0}
Vsel1 vsel1 0 {vdd*select1}
xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias

Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cibpump ibpump 0 0.15f
Cvpre vpre 0 0.15f

.control
set num_threads=1
op
let level = v(vpre)
echo "vpre_v = $&level"
let level = v(ibn)
echo "ibn_v = $&level"
let level = v(ibp)
echo "ibp_v = $&level"
let level = v(ibpump)
echo "ibpump_v = $&level"
let current = -i(vdd)
echo "supply_a = $&current"
.endc
