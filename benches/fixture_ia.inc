* Lilbeat whole-amplifier fixture: supplies, reference, sources and load

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd 0 {dvdd}

* reference at AVDD/2 through 10 ohm
VREF refs 0 {vdd/2}
RREF refs ref 10

* electrodes: 10 kOhm source each
RSP inps inp 10k
RSN inns inn 10k

* load: 20 pF in parallel with 1 MOhm
CLOAD out 0 20p
RLOAD out 0 1meg

XCORE avdd 0 dvdd inp inn ref out bias_en rel lilbeat_core

* power-down values of each op-amp's bias nodes as Newton's start
* The decks start powered down. With the folding references' cascode sources pulled to AVSS,
* Newton and gmin stepping from 0 V at fast lost the power-down solution (design notes).
.nodeset v(xcore.xa1.vbp)={vdd} v(xcore.xa1.vbd)={vdd} v(xcore.xa1.vbnc)=0 v(xcore.xa1.nbp)=0 v(xcore.xa1.nbd)=0
.nodeset v(xcore.xa2.vbp)={vdd} v(xcore.xa2.vbd)={vdd} v(xcore.xa2.vbnc)=0 v(xcore.xa2.nbp)=0 v(xcore.xa2.nbd)=0
.nodeset v(xcore.xa3.vbp)={vdd} v(xcore.xa3.vbd)={vdd} v(xcore.xa3.vbnc)=0 v(xcore.xa3.nbp)=0 v(xcore.xa3.nbd)=0
