* loopfilter cell bench
.option method=trap

.include "../../cells/loopfilter.spice"

* source resistance and two inverters, standing in for the logic output
.subckt drive in out vdd vss
Rsource in a 1k
N1 b a vss vss nmos_slvt l=20n nfin=2
N2 b a vdd vdd pmos_slvt l=20n nfin=2
N3 out b vss vss nmos_slvt l=20n nfin=4
N4 out b vdd vdd pmos_slvt l=20n nfin=4
Ca a vss 0.15f
Cb b vss 0.15f
.ends

Vdd vdd 0 {vdd}

* vpre from a stand-in of the bias buffer (200 ohm output resistance), top of the preset range,
* then stepped to the bottom once the switches are off so that they block 0.14 V
Vpre presource 0 pwl(0 0.44 400n 0.44 400.02n 0.30)
Rpre presource vpre 200

* preset from 10 ns to 300 ns
Vpreset presetsource 0 pwl(0 0 10n 0 10.02n {vdd} 300n {vdd} 300.02n 0)
Xpreset presetsource pre vdd 0 drive

Xfilter vctrl vpre pre 0 loopfilter

* next-stage stand-in: regulator input and pump output
Cload vctrl 0 5f

* filter empty at power-up
.ic v(vctrl)=0 v(xfilter.zero)=0

* settling to within 1 mV of vpre
.meas tran vctrl_reach when v(vctrl)=0.439 cross=last
.meas tran hold_reach when v(xfilter.zero)=0.439 cross=last
.meas tran settle_vctrl_ns param='(vctrl_reach-10n)*1e9'
.meas tran settle_hold_ns param='(hold_reach-10n)*1e9'
.meas tran vctrl_preset find v(vctrl) at=299n
.meas tran preset_error_mv param='(vctrl_preset-0.44)*1e3'

* release step and leakage drift with pre low
.meas tran vctrl_released find v(vctrl) at=350n
.meas tran release_step_mv param='(vctrl_released-vctrl_preset)*1e3'
.meas tran vctrl_drift_start find v(vctrl) at=450n
.meas tran vctrl_drift_end find v(vctrl) at=1450n
.meas tran drift_uv param='(vctrl_drift_end-vctrl_drift_start)*1e6'
.meas tran leakage_na param='drift_uv*1e-6*(51.5p*cspread)/1u*1e9'

.control
set num_threads=1
tran 1p 1450n 0 1p
.endc
