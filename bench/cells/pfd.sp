* pfd cell bench
.include "../../cells/pfd.spice"

* clock and enable inputs: source, 1 kohm, two inverters
.subckt drive source pin vdd vss wscale=1
Rsource source entry {1k*rspread}
Xfirst entry middle vdd vss pfd_inv
Xsecond middle pin vdd vss pfd_inv
Centry entry vss {0.15f*wscale}
Cmiddle middle vss {0.15f*wscale}
.ends

* stand-in for one charge pump switch input, 4 fins of slvt gate of each type
.subckt switchgate in vdd vss
Nn vss in vss vss nmos_slvt l=20n nfin=4
Np vdd in vdd vdd pmos_slvt l=20n nfin=4
.ends

Vpfd vddpfd 0 {vdd}
Vbench vdd 0 {vdd}

* reference edges at 1 ns + 4k ns, enable released at 6 ns while ref is high
Vref refsource 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
Ven ensource 0 pwl(0 0 6n 0 6.02n {vdd})

* divider edges: aligned to 17 ns, ref leads 100 ps twice, div leads 100 ps twice,
* ref leads 300 ps once, aligned, div leads 300 ps once, aligned
Vdiv divsource 0 pwl(0 0 1.00n 0 1.02n {vdd} 3.00n {vdd} 3.02n 0 5.00n 0 5.02n {vdd} 7.00n {vdd}
+ 7.02n 0 9.00n 0 9.02n {vdd} 11.00n {vdd} 11.02n 0 13.00n 0 13.02n {vdd} 15.00n {vdd}
+ 15.02n 0 17.10n 0 17.12n {vdd} 19.10n {vdd} 19.12n 0 21.10n 0 21.12n {vdd} 23.10n {vdd}
+ 23.12n 0 24.90n 0 24.92n {vdd} 26.90n {vdd} 26.92n 0 28.90n 0 28.92n {vdd} 30.90n {vdd}
+ 30.92n 0 33.30n 0 33.32n {vdd} 35.30n {vdd} 35.32n 0 37.00n 0 37.02n {vdd} 39.00n {vdd}
+ 39.02n 0 40.70n 0 40.72n {vdd} 42.70n {vdd} 42.72n 0 45.00n 0 45.02n {vdd} 47.00n {vdd}
+ 47.02n 0)
Xref refsource ref vdd 0 drive
Xdiv divsource div vdd 0 drive
Xen ensource en vdd 0 drive

Xpfd vddpfd 0 ref div en up upb dn dnb wide pfd

* loads
Xloadup up vdd 0 switchgate
Xloadupb upb vdd 0 switchgate
Xloaddn dn vdd 0 switchgate
Xloaddnb dnb vdd 0 switchgate
Xloadwide wide widen vdd 0 pfd_inv

* wire load of the pfd pins
Cref ref 0 0.15f
Cdiv div 0 0.15f
Cen en 0 0.15f
Cup up 0 0.15f
Cupb upb 0 0.15f
Cdn dn 0 0.15f
Cdnb dnb 0 0.15f
Cwide wide 0 0.15f
Cwiden widen 0 0.15f

.option method=trap
.tran 1p 48n

* enable low holds both outputs
.meas tran up_held max v(up) from=0 to=8.5n
.meas tran dn_held max v(dn) from=0 to=8.5n
.meas tran up_enable_low_mv param='up_held*1000'
.meas tran dn_enable_low_mv param='dn_held*1000'
.meas tran first_pulse_ps trig v(up) val={vdd/2} rise=1 targ v(up) val={vdd/2} fall=1

* aligned edges
.meas tran reset_up trig v(up) val={vdd/2} rise=2 targ v(up) val={vdd/2} fall=2
.meas tran reset_dn trig v(dn) val={vdd/2} rise=2 targ v(dn) val={vdd/2} fall=2
.meas tran reset_pulse_ps param='reset_up*1e12'
.meas tran reset_pulse_dn_ps param='reset_dn*1e12'
.meas tran up_rise when v(up)={vdd/2} rise=2
.meas tran upb_fall when v(upb)={vdd/2} fall=2
.meas tran up_fall when v(up)={vdd/2} fall=2
.meas tran upb_rise when v(upb)={vdd/2} rise=2
.meas tran skew_set_ps param='(upb_fall-up_rise)*1e12'
.meas tran skew_reset_ps param='(upb_rise-up_fall)*1e12'
.meas tran ref_to_up when v(up)={vdd/2} rise=2
.meas tran ref_edge when v(ref)={vdd/2} rise=4
.meas tran ref_to_up_ps param='(ref_to_up-ref_edge)*1e12'

* supply over two aligned cycles
.meas tran supply avg i(vpfd) from=8.5n to=16.5n
.meas tran power_uw param='-supply*vdd*1e6'

* ref leading, then div leading, by 100 ps
.meas tran up_lead_100 trig v(up) val={vdd/2} rise=3 targ v(up) val={vdd/2} fall=3
.meas tran dn_lead_100 trig v(dn) val={vdd/2} rise=5 targ v(dn) val={vdd/2} fall=5
.meas tran up_lead_100_ps param='up_lead_100*1e12'
.meas tran dn_lead_100_ps param='dn_lead_100*1e12'

* wide flag, sampled on the falling ref edge after each comparison
.meas tran wide_peak_ref100 max v(wide) from=19.5n to=26.5n
.meas tran wide_peak_div100 max v(wide) from=27.5n to=34.5n
.meas tran wide_low_ref300 min v(wide) from=35.5n to=38.5n
.meas tran wide_low_div300 min v(wide) from=43.5n to=46.5n
.meas tran wide_ref_lead_100 param='wide_peak_ref100 > vdd/2 ? 1 : 0'
.meas tran wide_div_lead_100 param='wide_peak_div100 > vdd/2 ? 1 : 0'
.meas tran wide_ref_lead_300 param='wide_low_ref300 > vdd/2 ? 1 : 0'
.meas tran wide_div_lead_300 param='wide_low_div300 > vdd/2 ? 1 : 0'
.meas tran wide_ref_width trig v(wide) val={vdd/2} rise=1 targ v(wide) val={vdd/2} fall=1
.meas tran wide_div_width trig v(wide) val={vdd/2} rise=2 targ v(wide) val={vdd/2} fall=2
.meas tran wide_ref_hold_ns param='wide_ref_width*1e9'
.meas tran wide_div_hold_ns param='wide_div_width*1e9'
.meas tran line_start when v(xpfd.leadb)={vdd/2} fall=1 td=33n
.meas tran line_end when v(xpfd.lateb)={vdd/2} fall=1 td=33n
.meas tran wide_line_ps param='(line_end-line_start)*1e12'

.control
set num_threads=1
run
.endc
