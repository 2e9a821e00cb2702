.include "../build/leaf/pfd/pfd_inv.spice"
.include "../build/leaf/pfd/pfd_nand2.spice"
.include "../build/leaf/pfd/pfd_nor2.spice"
.include "../build/leaf/pfd/pfd_nor3.spice"
.include "../build/leaf/pfd/pfd_aoi22.spice"
.include "../build/leaf/pfd/pfd_flop.spice"
.include "../build/leaf/pfd/pfd_driver.spice"
.include "../build/leaf/pfd/pfd_dff.spice"
.include "../build/leaf/pfd/pfd_delay.spice"
.include "../build/leaf/pfd/pfd_reference.spice"
.include "../build/leaf/pfd/pfd_starved.spice"

.subckt pfd vdd vss ref div en up upb dn dnb wide wscale=1

* phase detector flops
Xflopup ref reset qup qupb vdd vss pfd_flop
Xflopdn div reset qdn qdnb vdd vss pfd_flop
Xdriveup qup up upb vdd vss pfd_driver
Xdrivedn qdn dn dnb vdd vss pfd_driver

* reset path
* the and of up and dn is taken from the flop complements, one gate ahead of the outputs
Xboth qupb qdnb both vdd vss pfd_nor2
* a subthreshold stage, slow when cold, cancels the corner spread of the gates in the loop
Xdelay both vbias delayedb vdd vss pfd_starved
* four buffers set the reset pulse near 47 ps, 40 to 60 ps at every corner
Xbuffer1 delayedb buffered1 vdd vss pfd_inv
Xbuffer2 buffered1 buffered2 vdd vss pfd_inv
Xbuffer3 buffered2 buffered3 vdd vss pfd_inv
Xbuffer4 buffered3 buffered4 vdd vss pfd_inv
Xreset buffered4 en reset vdd vss pfd_nand2
Xreference vbias vdd vss pfd_reference
* holds vbias within a few mV while the starved stage switches
Cdecouple vbias vss {20f*cspread}

* wide flag
* leadb is low only while one output is high alone, so the flag times how far either input is ahead
Xlead up dnb dn upb leadb vdd vss pfd_aoi22
Xlate leadb lateb vdd vss pfd_delay
Xset leadb lateb set vdd vss pfd_nor2
Xenable en enb vdd vss pfd_inv
Xlatch clear enb held flag vdd vss pfd_nor3
Xlatchfb set flag held vdd vss pfd_nor2
* sampled on the falling ref edge, clear of the window that an early div edge opens just before the rising one
Xsample flag sample enb en wide vdd vss pfd_dff

* clear pulse after each sample
Xsampleclock ref sample vdd vss pfd_inv
Xclock1 sample clock1 vdd vss pfd_inv
Xclock2 clock1 clock2 vdd vss pfd_inv
Xclock3 clock2 clock3 vdd vss pfd_inv
Xclock4 clock3 clock4 vdd vss pfd_inv
Xclock5 clock4 clock5 vdd vss pfd_inv
Xclock6 clock5 clock6 vdd vss pfd_inv
Xclock7 clock6 clock7 vdd vss pfd_inv
Xclock8 clock7 clock8 vdd vss pfd_inv
* starts four gates after the sample edge, so the flop has its hold time
Xclear clock3 clock8 clear vdd vss pfd_nor2

* wire load
Cqup qup vss {0.15f*wscale}
Cqupb qupb vss {0.15f*wscale}
Cqdn qdn vss {0.15f*wscale}
Cqdnb qdnb vss {0.15f*wscale}
Creset reset vss {0.15f*wscale}
Cboth both vss {0.15f*wscale}
Cdelayedb delayedb vss {0.15f*wscale}
Cbuffered1 buffered1 vss {0.15f*wscale}
Cbuffered2 buffered2 vss {0.15f*wscale}
Cbuffered3 buffered3 vss {0.15f*wscale}
Cbuffered4 buffered4 vss {0.15f*wscale}
Cvbias vbias vss {0.15f*wscale}
Cleadb leadb vss {0.15f*wscale}
Clateb lateb vss {0.15f*wscale}
Cset set vss {0.15f*wscale}
Cenb enb vss {0.15f*wscale}
Cheld held vss {0.15f*wscale}
Cflag flag vss {0.15f*wscale}
Csample sample vss {0.15f*wscale}
Cclock1 clock1 vss {0.15f*wscale}
Cclock2 clock2 vss {0.15f*wscale}
Cclock3 clock3 vss {0.15f*wscale}
Cclock4 clock4 vss {0.15f*wscale}
Cclock5 clock5 vss {0.15f*wscale}
Cclock6 clock6 vss {0.15f*wscale}
Cclock7 clock7 vss {0.15f*wscale}
Cclock8 clock8 vss {0.15f*wscale}
Cclear clear vss {0.15f*wscale}

.ends
