* sagtic behavioural loop, phase step from a preset
.param fref=250meg ndiv=12 kv=5g fcenter=3g vcenter=0.37 icp=46u
.param r1=2.5k c1=50p c2=1.5p step=200p tfirst=1n tstop=600n
.option method=trap

* reference
Vref ref 0 pulse(0 0.7 {tfirst} 10p 10p {0.5/fref-10p} {1/fref})

* oscillator phase in cycles, so the divider edge falls where it crosses a multiple of ndiv
Bfreq 0 phase I = {fcenter} + {kv}*(v(vctrl)-{vcenter})
Cphase phase 0 1
Bdiv div 0 V = 0.35*(1+tanh(40*sin(2*pi*v(phase)/{ndiv})))

* tristate detector with a 50 ps reset delay
Aconvert [ref div] [refd divd] toDigital
Aone one high
Aup one refd NULL reset up NULL flop
Adn one divd NULL reset dn NULL flop
Areset [up dn] reset resetgate
Aback [up dn] [upa dna] toAnalog
.model toDigital adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model high d_pullup(load=1p)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model resetgate d_and(rise_delay=50p fall_delay=1p)
.model toAnalog dac_bridge(out_low=0 out_high=1 t_rise=5p t_fall=5p)

* pump and filter
Bpump 0 vctrl I = {icp}*(v(upa)-v(dna))
R1 vctrl zero {r1}
C1 zero 0 {c1}
C2 vctrl 0 {c2}

.ic v(vctrl)={vcenter} v(zero)={vcenter} v(phase)={ndiv-fcenter*(tfirst+step)}
.tran 1p {tstop} 0 5p uic
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(ref) v(div) v(vctrl)
.endc
