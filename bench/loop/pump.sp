* sagtic pump up and down current at the loop's own code, with vctrl held at the mid preset
.include ../../cells/bias.spice
.include ../../cells/chargepump.spice
.param wscale=1
.csparam code=0

Vdd vdd 0 {vdd}
Ven ensource 0 {vdd}
Ren ensource en 1k
Vsel0 vsel0 0 0
Vsel1 vsel1 0 0
xbias vdd 0 en vsel0 vsel1 ibp ibn ibpump vpre bias

* switch and code inputs through 1 kohm, set by alter below
Vup upsource 0 0
Vupb upbsource 0 {vdd}
Vdn dnsource 0 0
Vdnb dnbsource 0 {vdd}
Rup upsource up 1k
Rupb upbsource upb 1k
Rdn dnsource dn 1k
Rdnb dnbsource dnb 1k
Vcode0 code0 0 0
Vcode1 code1 0 0
Vcode2 code2 0 0
Vcode3 code3 0 0
Vcode4 code4 0 0
Rcode0 code0 icode0 1k
Rcode1 code1 icode1 1k
Rcode2 code2 icode2 1k
Rcode3 code3 icode3 1k
Rcode4 code4 icode4 1k

xpump vdd 0 up upb dn dnb vctrl icode0 icode1 icode2 icode3 icode4 ibpump chargepump

* vctrl held at vpre, which the first operating point finds with every code input low, as in the model bench
Vhold vctrl 0 0.37

Cibp ibp 0 0.15f
Cibn ibn 0 0.15f
Cvpre vpre 0 0.15f
Cvctrl vctrl 0 0.15f

.control
set num_threads=1
op
let level = v(vdd)
set supply = "$&level"
let level = v(vpre)
alter vhold dc = $&level
echo "vpre_mid_v = $&level"

let bit0 = (code - 2*floor(code/2))*$supply
let bit1 = (floor(code/2) - 2*floor(code/4))*$supply
let bit2 = (floor(code/4) - 2*floor(code/8))*$supply
let bit3 = (floor(code/8) - 2*floor(code/16))*$supply
let bit4 = floor(code/16)*$supply
alter vcode0 dc = $&bit0
alter vcode1 dc = $&bit1
alter vcode2 dc = $&bit2
alter vcode3 dc = $&bit3
alter vcode4 dc = $&bit4

alter vup dc = $supply
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $supply
op
let current = i(vhold)
echo "pump_up_a = $&current"

alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
op
let current = -i(vhold)
echo "pump_down_a = $&current"
rusage time
.endc
